# viafinger_hd__maj3_1

Majority X = maj(A,B,C), the mirror adder's carry stage with an output inverter (12 FETs). Function X = (A&B) | (A&C) | (B&C); inputs A, B, C; drive 1; 8 sites (3.68 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__maj3_1 (8 sites).

Sizing: stage nfets 0.36 (special_nfet_01v8), stage pfets 0.42, the output inverter the kit's (n 0.65, p 1.00), as the sizing sweep chose (reports/data/viafinger_hd__maj3_1_sweep.md): with the kit's 0.42 nfets A's and B's input capacitance is 1.10-1.11x the kit's (each drives two n and two p gates, as in the kit cell, plus its li1 tracks); 0.36 brings it to 1.06x and is faster (less drain capacitance on xbar); p 0.55 would be faster still but costs 1.15-1.21x in input capacitance; any W step between neighbouring stage columns needs 0.03 um more than the strip has.
(CellDef.notes: narrower True, sites 8.)

![layout of viafinger_hd__maj3_1](img/viafinger_hd__maj3_1.png)

## Layout

6 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | xbar | 0.480 | cell edge |
| 2 | A | 0.580 | contacted |
| 3 | B | 0.360 | uncontacted |
| 4 | C | 0.480 | contacted |
| 5 | A | 0.880 | contacted |
| 6 | B | 0.420 | contacted |

Pitches: 4 contacted, 1 uncontacted, 0 breaks. Sum of the pitches plus 0.480 um from the last gate to the right edge: 3.680 um; 8 sites = 3.68 um.

One site less (7 sites = 3.22 um) does not fit: the strip places there, but C's access vias on router track 2 lack met1.space to the Rn stub: OpenROAD's pin access kept 2 usable access points on C (the kit's worst pin 4); the eighth site widens x2's n node (gap 4). Fewer than 7: six gate columns with four contacted inner gaps (0.42 um pitch) and one uncontacted (0.36, the series node x1: every other node joins three devices or a supply), and 0.47 um from each outer gate centre to its cell edge, need 2.98 um at the least, more than 6 sites (2.76 um); as placed, with the W step at the inverter and room for B's first contact, 3.20 um. Any unbroken strip runs from X to x2 (the odd nodes of each row's graph) and leaves only x1 uncontacted, so no column order does better.

met1 inside the cell: 2 shapes off the rails (in the LEF the pin's shapes where on a pin's net, else OBS), for these uses:

| met1 | reason |
|---|---|
| Rn / Rp: x2 stubs (router tracks 1 and 6) | x2's two nodes sit either side of a supply node whose contact's li1 runs to the rail; an li1 track over that contact would leave the band at C's column two li1 levels, and C's contact with the A and B tracks passing it needs three |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 8 sites; sky130_fd_sc_hd__maj3_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | AB n | C n | AB p | C p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap C tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap C ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 370.6 | 445.6 | 844.7 | 994.2 | 254.4 | 345.8 | 553.7 | 723.2 | 14.28 | 14.64 | 12.07 | 12.37 | 13.78 | 14.15 | 11.79 | 12.11 | 22.71 | 21.28 | 27.48 | 27.29 | 3.038 | 3.072 | 3.571 | 3.035 | 3.074 | 3.704 | - |
| cdl = n 0.36 (chosen) | 0.36 | 0.36 | 0.42 | 0.42 | 0.65 | 1 | 320.3 | 388.9 | 706 | 841.2 | 221 | 307 | 471.2 | 628 | 12.33 | 12.74 | 10.34 | 10.69 | 11.53 | 11.94 | 9.751 | 10.1 | 17.15 | 16.72 | 21.77 | 23.51 | 3.234 | 3.299 | 1.505 | 3.252 | 3.322 | 1.517 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 330 | 399.1 | 732.9 | 869.5 | 225.5 | 311.8 | 474.6 | 631.8 | 12.64 | 13.05 | 10.65 | 10.99 | 11.77 | 12.18 | 9.984 | 10.33 | 17.11 | 16.69 | 21.77 | 23.71 | 3.364 | 3.435 | 1.588 | 3.396 | 3.473 | 1.607 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| p 0.55 | 0.42 | 0.42 | 0.55 | 0.55 | 0.65 | 1 | 282.1 | 346.2 | 596.9 | 722.7 | 206.7 | 290.7 | 420.7 | 573 | 13.12 | 13.54 | 11.11 | 11.47 | 12.23 | 12.65 | 10.44 | 10.79 | 14.92 | 16.56 | 18.97 | 23.71 | 3.629 | 3.712 | 1.731 | 3.708 | 3.803 | 1.775 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| n 0.36, p 0.55 | 0.36 | 0.36 | 0.55 | 0.55 | 0.65 | 1 | 274.6 | 338.3 | 576.9 | 701.5 | 203.1 | 286.9 | 420.3 | 572.4 | 12.81 | 13.23 | 10.82 | 11.18 | 11.99 | 12.41 | 10.2 | 10.56 | 14.96 | 16.59 | 18.97 | 23.51 | 3.499 | 3.576 | 1.648 | 3.563 | 3.652 | 1.685 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| AB n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, C p 0.55 | 0.36 | 0.36 | 0.42 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.50 | 0.5 | 0.5 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| p 0.65 | 0.42 | 0.42 | 0.65 | 0.65 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, inv 0.55/0.84 | 0.36 | 0.36 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- AB n 0.36: viafinger_hd__maj3_1: the strip needs 3.710 um = 9 sites, asked 8
- n 0.36, C p 0.55: viafinger_hd__maj3_1: the strip needs 3.710 um = 9 sites, asked 8
- n 0.50: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16
- p 0.65: Magic DRC in context: 40 errors Local interconnect spacing < 34 (li.3) x32; Core local interconnect spacing < 28 (li.c2) x8
- n 0.36, inv 0.55/0.84: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16

Chosen: cdl = n 0.36 (AB n 0.36, C n 0.36, AB p 0.42, C p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__maj3_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__maj3_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 6 arcs: every input to every output under every sensitizing side-input vector (3 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 320.33 | 370.63 | 0.8643 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 388.91 | 445.62 | 0.8727 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 706.04 | 844.69 | 0.8359 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 841.25 | 994.22 | 0.8461 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 221.00 | 254.42 | 0.8686 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 307.00 | 345.79 | 0.8878 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 471.21 | 553.74 | 0.8510 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 628.04 | 723.19 | 0.8684 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 12.332 | 14.284 | 0.8634 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 12.740 | 14.640 | 0.8702 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 10.344 | 12.071 | 0.8569 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 10.688 | 12.373 | 0.8638 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 11.531 | 13.782 | 0.8367 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 11.943 | 14.154 | 0.8438 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 9.751 | 11.788 | 0.8271 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 10.102 | 12.108 | 0.8343 | ratio <= 1 | met |
| mean leakage (pW) | tt | 17.150 | 22.714 | 0.7550 | ratio <= 1 | met |
| mean leakage (pW) | ss | 16.716 | 21.284 | 0.7853 | ratio <= 1 | met |
| worst leakage (pW) | tt | 21.774 | 27.484 | 0.7922 | ratio <= 1 | met |
| worst leakage (pW) | ss | 23.508 | 27.286 | 0.8615 | ratio <= 1 | met |
| input cap A (fF) | tt | 3.2341 | 3.0378 | 1.0646 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 3.2987 | 3.0720 | 1.0738 | ratio <= 1.1 | met |
| input cap C (fF) | tt | 1.5045 | 3.5714 | 0.4213 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 3.2514 | 3.0354 | 1.0712 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 3.3226 | 3.0744 | 1.0807 | ratio <= 1.1 | met |
| input cap C (fF) | ss | 1.5168 | 3.7042 | 0.4095 | ratio <= 1.1 | met |
| max_capacitance X (pF) | tt | 0.1601 | 0.1598 | 1.0019 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 8 | 8 | 1.0000 | 8 | 8 | 1.0000 |
| nfet W total (um) | 2.45 | 3.17 | 0.7729 | 2.45 | 3.17 | 0.7729 |
| pfet W total (um) | 3.10 | 3.52 | 0.8807 | 3.10 | 3.52 | 0.8807 |
| A->X positive_unate cell_rise @ 0.005 pF (ps) | 157.61 | 172.51 | 0.9136 | 318.34 | 336.37 | 0.9464 |
| A->X positive_unate cell_rise @ 0.02 pF (ps) | 259.16 | 275.04 | 0.9423 | 491.22 | 512.60 | 0.9583 |
| A->X positive_unate cell_fall @ 0.005 pF (ps) | 320.33 | 368.44 | 0.8694 | 706.04 | 830.51 | 0.8501 |
| A->X positive_unate cell_fall @ 0.02 pF (ps) | 388.91 | 443.41 | 0.8771 | 841.25 | 979.94 | 0.8585 |
| A->X positive_unate rise_transition @ 0.005 pF (ps) | 64.93 | 68.92 | 0.9422 | 117.43 | 126.13 | 0.9311 |
| A->X positive_unate rise_transition @ 0.02 pF (ps) | 201.38 | 202.68 | 0.9936 | 340.23 | 343.40 | 0.9908 |
| A->X positive_unate fall_transition @ 0.005 pF (ps) | 61.95 | 71.65 | 0.8646 | 126.48 | 153.45 | 0.8242 |
| A->X positive_unate fall_transition @ 0.02 pF (ps) | 115.44 | 133.01 | 0.8679 | 232.03 | 270.80 | 0.8568 |
| A->X positive_unate rise_energy @ 0.005 pF (fJ) | 15.572 | 15.815 | 0.9846 | 12.955 | 13.209 | 0.9807 |
| A->X positive_unate rise_energy @ 0.02 pF (fJ) | 40.272 | 40.477 | 0.9949 | 32.468 | 32.693 | 0.9931 |
| A->X positive_unate fall_energy @ 0.005 pF (fJ) | 10.287 | 13.545 | 0.7595 | 8.737 | 11.513 | 0.7589 |
| A->X positive_unate fall_energy @ 0.02 pF (fJ) | -13.611 | -10.417 | 1.3066 | -10.095 | -7.371 | 1.3696 |
| A->X positive_unate cycle_energy @ 0.005 pF (fJ) | 24.664 | 28.568 | 0.8634 | 20.688 | 24.141 | 0.8569 |
| A->X positive_unate cycle_energy @ 0.02 pF (fJ) | 25.480 | 29.281 | 0.8702 | 21.375 | 24.746 | 0.8638 |
| B->X positive_unate cell_rise @ 0.005 pF (ps) | 158.20 | 174.41 | 0.9070 | 314.52 | 335.21 | 0.9383 |
| B->X positive_unate cell_rise @ 0.02 pF (ps) | 260.16 | 277.71 | 0.9368 | 488.55 | 514.09 | 0.9503 |
| B->X positive_unate cell_fall @ 0.005 pF (ps) | 313.69 | 329.69 | 0.9515 | 696.53 | 762.92 | 0.9130 |
| B->X positive_unate cell_fall @ 0.02 pF (ps) | 382.28 | 409.41 | 0.9337 | 831.81 | 924.80 | 0.8994 |
| B->X positive_unate rise_transition @ 0.005 pF (ps) | 65.62 | 70.61 | 0.9293 | 119.58 | 130.00 | 0.9199 |
| B->X positive_unate rise_transition @ 0.02 pF (ps) | 201.37 | 203.12 | 0.9914 | 340.23 | 345.19 | 0.9857 |
| B->X positive_unate fall_transition @ 0.005 pF (ps) | 62.36 | 72.91 | 0.8553 | 134.33 | 161.49 | 0.8318 |
| B->X positive_unate fall_transition @ 0.02 pF (ps) | 122.05 | 139.31 | 0.8761 | 248.88 | 286.55 | 0.8685 |
| B->X positive_unate rise_energy @ 0.005 pF (fJ) | 16.217 | 16.362 | 0.9912 | 13.422 | 13.723 | 0.9780 |
| B->X positive_unate rise_energy @ 0.02 pF (fJ) | 40.913 | 41.039 | 0.9969 | 32.945 | 33.231 | 0.9914 |
| B->X positive_unate fall_energy @ 0.005 pF (fJ) | 10.003 | 11.105 | 0.9008 | 8.735 | 9.911 | 0.8814 |
| B->X positive_unate fall_energy @ 0.02 pF (fJ) | -13.890 | -12.819 | 1.0836 | -10.092 | -8.943 | 1.1285 |
| B->X positive_unate cycle_energy @ 0.005 pF (fJ) | 23.612 | 26.593 | 0.8879 | 20.025 | 23.006 | 0.8704 |
| B->X positive_unate cycle_energy @ 0.02 pF (fJ) | 24.435 | 27.364 | 0.8930 | 20.748 | 23.668 | 0.8766 |
| C->X positive_unate cell_rise @ 0.005 pF (ps) | 149.05 | 176.09 | 0.8464 | 290.90 | 339.27 | 0.8574 |
| C->X positive_unate cell_rise @ 0.02 pF (ps) | 250.49 | 277.94 | 0.9012 | 464.12 | 514.57 | 0.9019 |
| C->X positive_unate cell_fall @ 0.005 pF (ps) | 270.97 | 370.63 | 0.7311 | 594.13 | 844.69 | 0.7034 |
| C->X positive_unate cell_fall @ 0.02 pF (ps) | 338.99 | 445.62 | 0.7607 | 729.19 | 994.22 | 0.7334 |
| C->X positive_unate rise_transition @ 0.005 pF (ps) | 65.79 | 70.60 | 0.9319 | 120.23 | 130.00 | 0.9249 |
| C->X positive_unate rise_transition @ 0.02 pF (ps) | 200.76 | 203.12 | 0.9884 | 339.36 | 345.19 | 0.9831 |
| C->X positive_unate fall_transition @ 0.005 pF (ps) | 63.54 | 72.93 | 0.8713 | 137.03 | 161.48 | 0.8486 |
| C->X positive_unate fall_transition @ 0.02 pF (ps) | 123.65 | 139.34 | 0.8874 | 251.33 | 286.56 | 0.8771 |
| C->X positive_unate rise_energy @ 0.005 pF (fJ) | 16.360 | 16.155 | 1.0127 | 13.613 | 13.176 | 1.0332 |
| C->X positive_unate rise_energy @ 0.02 pF (fJ) | 41.050 | 40.810 | 1.0059 | 33.121 | 32.666 | 1.0139 |
| C->X positive_unate fall_energy @ 0.005 pF (fJ) | 5.542 | 13.952 | 0.3973 | 4.861 | 12.377 | 0.3928 |
| C->X positive_unate fall_energy @ 0.02 pF (fJ) | -18.344 | -10.005 | 1.8334 | -13.955 | -6.502 | 2.1463 |
| C->X positive_unate cycle_energy @ 0.005 pF (fJ) | 21.189 | 27.774 | 0.7629 | 17.992 | 23.837 | 0.7548 |
| C->X positive_unate cycle_energy @ 0.02 pF (fJ) | 21.999 | 28.514 | 0.7715 | 18.697 | 24.463 | 0.7643 |
| leakage A=0 B=0 C=0 (pW) | 11.306 | 14.561 | 0.7765 | 13.248 | 17.597 | 0.7528 |
| leakage A=0 B=0 C=1 (pW) | 18.812 | 19.507 | 0.9644 | 23.508 | 22.540 | 1.0429 |
| leakage A=0 B=1 C=0 (pW) | 16.343 | 24.421 | 0.6692 | 18.098 | 27.286 | 0.6633 |
| leakage A=0 B=1 C=1 (pW) | 19.119 | 26.963 | 0.7091 | 13.089 | 18.358 | 0.7130 |
| leakage A=1 B=0 C=0 (pW) | 11.354 | 14.595 | 0.7779 | 13.480 | 17.794 | 0.7576 |
| leakage A=1 B=0 C=1 (pW) | 19.380 | 27.484 | 0.7051 | 16.967 | 26.111 | 0.6498 |
| leakage A=1 B=1 C=0 (pW) | 21.774 | 27.224 | 0.7998 | 22.247 | 22.235 | 1.0006 |
| leakage A=1 B=1 C=1 (pW) | 19.109 | 26.953 | 0.7090 | 13.088 | 18.355 | 0.7130 |

Largest |ours / kit - 1|: tt: delays and transitions 26.9 %, cycle energy 23.7 %, input cap 57.9 %, leakage 33.1 %; ss: delays and transitions 29.7 %, cycle energy 24.5 %, input cap 59.1 %, leakage 35.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__maj3_1.cdl): match.
<!-- inputs ee571f83c2442556 -->
