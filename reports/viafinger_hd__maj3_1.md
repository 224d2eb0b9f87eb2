# viafinger_hd__maj3_1

Majority X = maj(A,B,C), the mirror adder's carry stage with an output inverter (12 FETs). Function X = (A&B) | (A&C) | (B&C); inputs A, B, C; drive 1; 7 sites (3.22 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__maj3_1 (8 sites).

Sizing: stage nfets 0.36 (special_nfet_01v8), stage pfets 0.42, the output inverter the kit's (n 0.65, p 1.00), as the sizing sweep chose (reports/data/viafinger_hd__maj3_1_sweep.md): with the kit's 0.42 nfets A's and B's input capacitance is 1.10-1.11x the kit's (each drives two n and two p gates, as in the kit cell, plus its li1 tracks); 0.36 brings it to 1.06x and is faster (less drain capacitance on xbar); p 0.55 would be faster still but costs 1.15-1.21x in input capacitance; any W step between neighbouring stage columns needs 0.03 um more than the strip has.
(CellDef.notes: narrower True, sites 7.)

![layout of viafinger_hd__maj3_1](img/viafinger_hd__maj3_1.png)

## Layout

6 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | xbar | 0.480 | cell edge |
| 2 | A | 0.580 | contacted |
| 3 | B | 0.360 | uncontacted |
| 4 | C | 0.480 | contacted |
| 5 | A | 0.420 | contacted |
| 6 | B | 0.420 | contacted |

Pitches: 4 contacted, 1 uncontacted, 0 breaks. Sum of the pitches plus 0.480 um from the last gate to the right edge: 3.220 um; 7 sites = 3.22 um.

One site less (6 sites = 2.76 um) does not fit: six gate columns with four contacted inner gaps (0.42 um pitch) and one uncontacted (0.36, the series node x1: every other node joins three devices or a supply), and 0.47 um from each outer gate centre to its cell edge, need 2.98 um at the least, more than 6 sites (2.76 um); as placed, with the W step at the inverter and room for B's first contact, 3.20 um. Any unbroken strip runs from X to x2 (the odd nodes of each row's graph) and leaves only x1 uncontacted, so no column order does better.

met1 inside the cell: 2 shapes off the rails (each OBS in the LEF), for these uses:

| met1 | reason |
|---|---|
| Rn / Rp: x2 stubs (router tracks 1 and 6) | x2's two nodes sit either side of a supply node whose contact's li1 runs to the rail; an li1 track over that contact would leave the band at C's column two li1 levels, and C's contact with the A and B tracks passing it needs three |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__maj3_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | AB n | C n | AB p | C p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap C tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap C ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 370.6 | 445.6 | 844.7 | 994.2 | 254.4 | 345.8 | 553.7 | 723.2 | 14.28 | 14.64 | 12.07 | 12.37 | 13.78 | 14.15 | 11.79 | 12.11 | 22.71 | 21.28 | 27.48 | 27.29 | 3.038 | 3.072 | 3.571 | 3.035 | 3.074 | 3.704 | - |
| cdl = n 0.36 (chosen) | 0.36 | 0.36 | 0.42 | 0.42 | 0.65 | 1 | 312.7 | 381 | 688.8 | 823.6 | 218.9 | 304.8 | 466.8 | 623.3 | 12.09 | 12.5 | 10.15 | 10.49 | 11.39 | 11.8 | 9.638 | 9.99 | 17.15 | 16.29 | 21.77 | 21.78 | 3.232 | 3.244 | 1.555 | 3.202 | 3.256 | 1.53 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 321.6 | 390.4 | 712.9 | 849.1 | 223.3 | 309.4 | 469.9 | 626.7 | 12.37 | 12.78 | 10.43 | 10.77 | 11.62 | 12.03 | 9.86 | 10.21 | 17.11 | 16.26 | 21.77 | 21.84 | 3.359 | 3.378 | 1.638 | 3.346 | 3.405 | 1.621 | fails: input cap A tt (fF), input cap A ss (fF), input cap B ss (fF) |
| p 0.55 | 0.42 | 0.42 | 0.55 | 0.55 | 0.65 | 1 | 275.6 | 339.5 | 582.3 | 707.6 | 204.7 | 288.6 | 416.6 | 568.6 | 12.85 | 13.27 | 10.89 | 11.24 | 12.07 | 12.49 | 10.3 | 10.66 | 14.92 | 16.13 | 18.97 | 21.84 | 3.622 | 3.654 | 1.779 | 3.658 | 3.733 | 1.789 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| n 0.36, p 0.55 | 0.36 | 0.36 | 0.55 | 0.55 | 0.65 | 1 | 268.7 | 332.1 | 564.2 | 688.4 | 201.2 | 284.9 | 416.5 | 568.3 | 12.56 | 12.98 | 10.62 | 10.98 | 11.84 | 12.25 | 10.08 | 10.44 | 14.96 | 16.16 | 18.97 | 21.78 | 3.494 | 3.519 | 1.696 | 3.515 | 3.584 | 1.699 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| AB n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, C p 0.55 | 0.36 | 0.36 | 0.42 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.50 | 0.5 | 0.5 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| p 0.65 | 0.42 | 0.42 | 0.65 | 0.65 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, inv 0.55/0.84 | 0.36 | 0.36 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- AB n 0.36: viafinger_hd__maj3_1: the strip needs 3.250 um = 8 sites, asked 7
- n 0.36, C p 0.55: viafinger_hd__maj3_1: the strip needs 3.250 um = 8 sites, asked 7
- n 0.50: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16
- p 0.65: Magic DRC in context: 40 errors Local interconnect spacing < 34 (li.3) x32; Core local interconnect spacing < 28 (li.c2) x8
- n 0.36, inv 0.55/0.84: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16

Chosen: cdl = n 0.36 (AB n 0.36, C n 0.36, AB p 0.42, C p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__maj3_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__maj3_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 6 arcs: every input to every output under every sensitizing side-input vector (3 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 312.69 | 370.63 | 0.8437 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 380.99 | 445.62 | 0.8550 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 688.77 | 844.69 | 0.8154 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 823.56 | 994.22 | 0.8283 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 218.92 | 254.42 | 0.8605 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 304.78 | 345.79 | 0.8814 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 466.84 | 553.74 | 0.8431 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 623.34 | 723.19 | 0.8619 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 12.089 | 14.284 | 0.8463 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 12.498 | 14.640 | 0.8537 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 10.147 | 12.071 | 0.8407 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 10.493 | 12.373 | 0.8481 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 11.389 | 13.782 | 0.8264 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 11.802 | 14.154 | 0.8338 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 9.638 | 11.788 | 0.8176 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 9.990 | 12.108 | 0.8251 | ratio <= 1 | met |
| mean leakage (pW) | tt | 17.150 | 22.714 | 0.7550 | ratio <= 1 | met |
| mean leakage (pW) | ss | 16.295 | 21.284 | 0.7656 | ratio <= 1 | met |
| worst leakage (pW) | tt | 21.773 | 27.484 | 0.7922 | ratio <= 1 | met |
| worst leakage (pW) | ss | 21.776 | 27.286 | 0.7981 | ratio <= 1 | met |
| input cap A (fF) | tt | 3.2315 | 3.0377 | 1.0638 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 3.2434 | 3.0720 | 1.0558 | ratio <= 1.1 | met |
| input cap C (fF) | tt | 1.5554 | 3.5714 | 0.4355 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 3.2024 | 3.0355 | 1.0550 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 3.2558 | 3.0743 | 1.0590 | ratio <= 1.1 | met |
| input cap C (fF) | ss | 1.5300 | 3.7043 | 0.4130 | ratio <= 1.1 | met |
| max_capacitance X (pF) | tt | 0.1601 | 0.1598 | 1.0019 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 7 | 8 | 0.8750 | 7 | 8 | 0.8750 |
| nfet W total (um) | 2.45 | 3.17 | 0.7729 | 2.45 | 3.17 | 0.7729 |
| pfet W total (um) | 3.10 | 3.52 | 0.8807 | 3.10 | 3.52 | 0.8807 |
| A->X positive_unate cell_rise @ 0.005 pF (ps) | 155.62 | 172.51 | 0.9021 | 314.20 | 336.37 | 0.9341 |
| A->X positive_unate cell_rise @ 0.02 pF (ps) | 257.13 | 275.04 | 0.9349 | 486.92 | 512.60 | 0.9499 |
| A->X positive_unate cell_fall @ 0.005 pF (ps) | 312.69 | 368.44 | 0.8487 | 688.77 | 830.50 | 0.8293 |
| A->X positive_unate cell_fall @ 0.02 pF (ps) | 380.99 | 443.41 | 0.8592 | 823.56 | 979.94 | 0.8404 |
| A->X positive_unate rise_transition @ 0.005 pF (ps) | 64.69 | 68.92 | 0.9386 | 116.85 | 126.13 | 0.9264 |
| A->X positive_unate rise_transition @ 0.02 pF (ps) | 201.14 | 202.68 | 0.9924 | 339.57 | 343.40 | 0.9889 |
| A->X positive_unate fall_transition @ 0.005 pF (ps) | 61.43 | 71.65 | 0.8573 | 125.79 | 153.45 | 0.8198 |
| A->X positive_unate fall_transition @ 0.02 pF (ps) | 114.99 | 133.01 | 0.8645 | 231.25 | 270.80 | 0.8540 |
| A->X positive_unate rise_energy @ 0.005 pF (fJ) | 15.233 | 15.814 | 0.9632 | 12.692 | 13.209 | 0.9609 |
| A->X positive_unate rise_energy @ 0.02 pF (fJ) | 39.935 | 40.477 | 0.9866 | 32.206 | 32.693 | 0.9851 |
| A->X positive_unate fall_energy @ 0.005 pF (fJ) | 9.731 | 13.544 | 0.7185 | 8.278 | 11.513 | 0.7190 |
| A->X positive_unate fall_energy @ 0.02 pF (fJ) | -14.162 | -10.418 | 1.3594 | -10.548 | -7.371 | 1.4311 |
| A->X positive_unate cycle_energy @ 0.005 pF (fJ) | 24.177 | 28.567 | 0.8463 | 20.294 | 24.141 | 0.8407 |
| A->X positive_unate cycle_energy @ 0.02 pF (fJ) | 24.997 | 29.280 | 0.8537 | 20.986 | 24.746 | 0.8481 |
| B->X positive_unate cell_rise @ 0.005 pF (ps) | 156.93 | 174.41 | 0.8998 | 311.42 | 335.21 | 0.9290 |
| B->X positive_unate cell_rise @ 0.02 pF (ps) | 258.70 | 277.71 | 0.9316 | 484.92 | 514.09 | 0.9433 |
| B->X positive_unate cell_fall @ 0.005 pF (ps) | 306.04 | 329.69 | 0.9283 | 679.09 | 762.92 | 0.8901 |
| B->X positive_unate cell_fall @ 0.02 pF (ps) | 374.36 | 409.41 | 0.9144 | 813.95 | 924.80 | 0.8801 |
| B->X positive_unate rise_transition @ 0.005 pF (ps) | 65.53 | 70.61 | 0.9280 | 119.31 | 129.99 | 0.9178 |
| B->X positive_unate rise_transition @ 0.02 pF (ps) | 201.14 | 203.12 | 0.9902 | 339.57 | 345.19 | 0.9837 |
| B->X positive_unate fall_transition @ 0.005 pF (ps) | 62.30 | 72.91 | 0.8545 | 134.13 | 161.49 | 0.8306 |
| B->X positive_unate fall_transition @ 0.02 pF (ps) | 121.83 | 139.31 | 0.8745 | 248.33 | 286.55 | 0.8666 |
| B->X positive_unate rise_energy @ 0.005 pF (fJ) | 15.895 | 16.362 | 0.9715 | 13.176 | 13.723 | 0.9601 |
| B->X positive_unate rise_energy @ 0.02 pF (fJ) | 40.592 | 41.039 | 0.9891 | 32.699 | 33.231 | 0.9840 |
| B->X positive_unate fall_energy @ 0.005 pF (fJ) | 9.399 | 11.105 | 0.8464 | 8.217 | 9.910 | 0.8292 |
| B->X positive_unate fall_energy @ 0.02 pF (fJ) | -14.489 | -12.819 | 1.1302 | -10.603 | -8.943 | 1.1856 |
| B->X positive_unate cycle_energy @ 0.005 pF (fJ) | 23.179 | 26.593 | 0.8716 | 19.674 | 23.006 | 0.8552 |
| B->X positive_unate cycle_energy @ 0.02 pF (fJ) | 24.003 | 27.364 | 0.8772 | 20.398 | 23.668 | 0.8618 |
| C->X positive_unate cell_rise @ 0.005 pF (ps) | 149.27 | 176.09 | 0.8477 | 291.60 | 339.27 | 0.8595 |
| C->X positive_unate cell_rise @ 0.02 pF (ps) | 250.68 | 277.94 | 0.9019 | 464.67 | 514.57 | 0.9030 |
| C->X positive_unate cell_fall @ 0.005 pF (ps) | 272.49 | 370.63 | 0.7352 | 597.83 | 844.69 | 0.7077 |
| C->X positive_unate cell_fall @ 0.02 pF (ps) | 340.39 | 445.62 | 0.7639 | 732.52 | 994.22 | 0.7368 |
| C->X positive_unate rise_transition @ 0.005 pF (ps) | 65.70 | 70.60 | 0.9306 | 119.96 | 129.99 | 0.9228 |
| C->X positive_unate rise_transition @ 0.02 pF (ps) | 200.73 | 203.12 | 0.9882 | 339.21 | 345.19 | 0.9827 |
| C->X positive_unate fall_transition @ 0.005 pF (ps) | 63.51 | 72.93 | 0.8708 | 136.87 | 161.48 | 0.8476 |
| C->X positive_unate fall_transition @ 0.02 pF (ps) | 123.44 | 139.34 | 0.8859 | 250.81 | 286.56 | 0.8752 |
| C->X positive_unate rise_energy @ 0.005 pF (fJ) | 16.430 | 16.155 | 1.0170 | 13.671 | 13.176 | 1.0376 |
| C->X positive_unate rise_energy @ 0.02 pF (fJ) | 41.120 | 40.810 | 1.0076 | 33.179 | 32.666 | 1.0157 |
| C->X positive_unate fall_energy @ 0.005 pF (fJ) | 5.523 | 13.952 | 0.3958 | 4.852 | 12.377 | 0.3920 |
| C->X positive_unate fall_energy @ 0.02 pF (fJ) | -18.364 | -10.005 | 1.8355 | -13.965 | -6.502 | 2.1480 |
| C->X positive_unate cycle_energy @ 0.005 pF (fJ) | 21.238 | 27.775 | 0.7647 | 18.040 | 23.838 | 0.7568 |
| C->X positive_unate cycle_energy @ 0.02 pF (fJ) | 22.048 | 28.514 | 0.7732 | 18.744 | 24.463 | 0.7662 |
| leakage A=0 B=0 C=0 (pW) | 11.306 | 14.561 | 0.7765 | 13.219 | 17.597 | 0.7512 |
| leakage A=0 B=0 C=1 (pW) | 18.811 | 19.507 | 0.9643 | 21.776 | 22.540 | 0.9661 |
| leakage A=0 B=1 C=0 (pW) | 16.343 | 24.421 | 0.6692 | 18.098 | 27.286 | 0.6633 |
| leakage A=0 B=1 C=1 (pW) | 19.119 | 26.963 | 0.7091 | 13.089 | 18.358 | 0.7130 |
| leakage A=1 B=0 C=0 (pW) | 11.354 | 14.595 | 0.7779 | 13.480 | 17.794 | 0.7576 |
| leakage A=1 B=0 C=1 (pW) | 19.380 | 27.484 | 0.7051 | 16.967 | 26.111 | 0.6498 |
| leakage A=1 B=1 C=0 (pW) | 21.773 | 27.224 | 0.7998 | 20.640 | 22.235 | 0.9283 |
| leakage A=1 B=1 C=1 (pW) | 19.110 | 26.953 | 0.7090 | 13.088 | 18.355 | 0.7131 |

Largest |ours / kit - 1|: tt: delays and transitions 26.5 %, cycle energy 23.5 %, input cap 56.5 %, leakage 33.1 %; ss: delays and transitions 29.2 %, cycle energy 24.3 %, input cap 58.7 %, leakage 35.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__maj3_1.cdl): match.
