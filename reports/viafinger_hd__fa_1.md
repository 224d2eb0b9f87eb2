# viafinger_hd__fa_1

The 28-transistor mirror full adder, COUT = maj(A,B,CIN), SUM = A^B^CIN. Function COUT = (A&B) | (A&CIN) | (B&CIN), SUM = (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN); inputs A, B, CIN; drive 1; 16 sites (7.36 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__fa_1 (16 sites).

(CellDef.notes: narrower True, sites 16.)

![layout of viafinger_hd__fa_1](img/viafinger_hd__fa_1.png)

## Layout

14 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | cobar | 0.530 | cell edge |
| 2 | A | 0.580 | contacted |
| 3 | B | 0.360 | uncontacted |
| 4 | CIN | 0.480 | contacted |
| 5 | A | 0.420 | contacted |
| 6 | B | 0.420 | contacted |
| 7 | B | 0.940 | break |
| 8 | CIN | 0.420 | contacted |
| 9 | A | 0.420 | contacted |
| 10 | cobar | 0.420 | contacted |
| 11 | A | 0.420 | contacted |
| 12 | CIN | 0.420 | uncontacted |
| 13 | B | 0.425 | uncontacted |
| 14 | sumbar | 0.575 | contacted |

Pitches: 9 contacted, 3 uncontacted, 1 break. Sum of the pitches plus 0.530 um from the last gate to the right edge: 7.360 um; 16 sites = 7.36 um.

One site less (15 sites = 6.90 um) does not fit: One site less (15 sites, 6.90 um) places: one strip with a two-finger output inverter (the issue's arithmetic) needs 6.64 um plus the contact widening the generator's rule (d) adds (about 0.22 um), 6.86 um. It does not route: around e6 (the cobar-gated device of the sum stage) all three inputs have gates on both sides, so A, B, CIN and cobar need four tracks a gate contact can reach there; with two contact levels the band offers three (two met1 tracks at the contact levels and one li1 or met1 track between them, which exclude each other at a riser), and the rows are taken by the x2/y1 stubs and the internal nets' n-p joins. The kit's own fa_1 (16 sites) solves the same count with three contact levels at wider pitch.

met1 inside the cell: 8 shapes off the rails (each OBS in the LEF), for these uses:

| met1 | reason |
|---|---|
| Rn / Rp: x2 and y1 stubs | the two diffusion nodes of x2 (and of y1) sit either side of a supply contact whose li1 runs to the rail; li1 cannot pass over it in the row |
| Rn / Rp: cobar and sumbar from their nodes to their risers | the band above the node is taken by the neighbouring gates' contacts (li1 would come within li.3 of them) |
| CV, SV: cobar and sumbar risers | the n-p join of each internal net, beside its inverter's gate contact; li1 there would cross the input tracks |
| M1: cobar to e6 (column 9) | cobar crosses every input's span; T (li1) carries CIN |
| Mm: B | the contacts alternate between two levels, so a third input cannot run in li1 |
| M2: A | as B |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those whose worst and mean delays (tt and ss, both loads), mean energy per transition (tt and ss) and mean leakage are at most the kit's and whose largest input capacitance is at most 1.1x the kit's (ratio ours/kit rounded to 4 decimals), and whose output stage has at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it); of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant. p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean leakage tt (pW) | max input cap tt (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 348.4 | 439.9 | 1325 | 1503 | 783.5 | 953.4 | 23.15 | 19.62 | 36.62 | 7.592 | - |
| cdl = carry p 0.55, sum n 0.36 (chosen) | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.2 | 587.7 | 322.2 | 412.4 | 1100 | 1274 | 715.8 | 882.4 | 22.94 | 19.45 | 34.5 | 7.275 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.2 | 669.8 | 348.2 | 440 | 1285 | 1460 | 779.7 | 950 | 23.03 | 19.5 | 36.62 | 7.139 | fails: mean delay @ 0.02 pF tt (ps) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.3 | 660.9 | 345.5 | 437.2 | 1255 | 1430 | 780.9 | 951.2 | 22.86 | 19.34 | 36.66 | 7.008 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 559.8 | 662.4 | 342.8 | 434.3 | 1305 | 1481 | 776.1 | 945.7 | 22.7 | 19.18 | 36.69 | 7.012 | fails: mean leakage tt (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 490.9 | 593.5 | 327.3 | 417.8 | 1139 | 1316 | 719.4 | 886.6 | 23.28 | 19.76 | 34.43 | 7.402 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 581.7 | 684.6 | 335.5 | 425.7 | 1318 | 1494 | 742.8 | 909.4 | 23.68 | 20.12 | 34.85 | 7.41 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.1 | 675.3 | 348.2 | 455.7 | 1248 | 1453 | 765.7 | 959.9 | 21.71 | 18.38 | 35.73 | 7.147 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.3 | 580.7 | 320.1 | 410.3 | 1100 | 1274 | 718.8 | 885.6 | 22.77 | 19.29 | 34.54 | 7.141 | meets the rule |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 490.8 | 593.5 | 307.7 | 396.2 | 1086 | 1263 | 683 | 846.2 | 23.41 | 19.9 | 32.77 | 7.407 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: cdl = carry p 0.55, sum n 0.36 (carry n 0.42, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__fa_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__fa_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 18 arcs: every input to every output under every sensitizing side-input vector (9 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 485.24 | 581.92 | 0.8339 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 587.68 | 685.03 | 0.8579 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1099.46 | 1325.12 | 0.8297 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1274.43 | 1503.39 | 0.8477 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 322.21 | 348.36 | 0.9249 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 412.41 | 439.95 | 0.9374 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 715.76 | 783.46 | 0.9136 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 882.42 | 953.43 | 0.9255 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 29.481 | 28.405 | 1.0379 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | tt | 29.851 | 28.765 | 1.0378 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.005 pF (fJ) | ss | 24.793 | 24.140 | 1.0270 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | ss | 25.126 | 24.455 | 1.0274 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.941 | 23.150 | 0.9910 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 23.294 | 23.516 | 0.9906 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 19.445 | 19.623 | 0.9910 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.760 | 19.942 | 0.9909 | ratio <= 1 | met |
| mean leakage (pW) | tt | 34.502 | 36.622 | 0.9421 | ratio <= 1 | met |
| mean leakage (pW) | ss | 34.942 | 35.078 | 0.9961 | ratio <= 1 | met |
| worst leakage (pW) | tt | 40.149 | 43.253 | 0.9282 | ratio <= 1 | met |
| worst leakage (pW) | ss | 39.701 | 36.622 | 1.0841 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 7.0576 | 7.5918 | 0.9296 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 7.2750 | 6.5630 | 1.1085 | ratio <= 1.1 | UNMET |
| input cap CIN (fF) | tt | 4.9365 | 4.9548 | 0.9963 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 7.1492 | 7.9254 | 0.9021 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.6387 | 6.8627 | 1.1131 | ratio <= 1.1 | UNMET |
| input cap CIN (fF) | ss | 5.2196 | 5.2359 | 0.9969 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1600 | 0.1600 | 1.0000 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1599 | 0.1598 | 1.0006 | ratio >= 0.95 | met |

Aims not met: 7, each a row of UNMET.md (`viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/tt`, `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/tt`, `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/ss`, `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/ss`, `viafinger_hd__fa_1/worst_leakage/ss`, `viafinger_hd__fa_1/input_cap_B/tt`, `viafinger_hd__fa_1/input_cap_B/ss`).

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 16 | 16 | 1.0000 | 16 | 16 | 1.0000 |
| nfet W total (um) | 5.92 | 6.34 | 0.9338 | 5.92 | 6.34 | 0.9338 |
| pfet W total (um) | 7.69 | 7.04 | 1.0923 | 7.69 | 7.04 | 1.0923 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 195.46 | 196.61 | 0.9941 | 387.56 | 393.37 | 0.9852 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 299.06 | 300.14 | 0.9964 | 566.56 | 572.04 | 0.9904 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 353.58 | 437.05 | 0.8090 | 770.30 | 1025.56 | 0.7511 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 430.80 | 523.81 | 0.8224 | 922.81 | 1201.24 | 0.7682 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.71 | 68.87 | 0.9976 | 126.23 | 126.20 | 1.0002 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.81 | 203.27 | 0.9977 | 344.58 | 345.11 | 0.9985 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 67.59 | 80.68 | 0.8378 | 137.43 | 167.73 | 0.8193 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 126.32 | 142.03 | 0.8894 | 253.21 | 290.13 | 0.8727 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.057 | 25.418 | 1.0251 | 21.315 | 21.144 | 1.0081 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 50.732 | 50.128 | 1.0121 | 40.822 | 40.681 | 1.0035 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 33.300 | 31.397 | 1.0606 | 28.307 | 27.198 | 1.0408 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 9.379 | 7.438 | 1.2610 | 9.472 | 8.329 | 1.1373 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 58.963 | 56.723 | 1.0395 | 49.585 | 48.257 | 1.0275 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 59.701 | 57.448 | 1.0392 | 50.252 | 48.910 | 1.0274 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 198.29 | 190.31 | 1.0419 | 393.70 | 373.86 | 1.0531 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 301.90 | 294.06 | 1.0267 | 572.79 | 553.11 | 1.0356 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 348.74 | 410.39 | 0.8498 | 776.01 | 956.57 | 0.8112 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 425.99 | 497.15 | 0.8569 | 928.62 | 1132.23 | 0.8202 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.05 | 70.37 | 0.9955 | 129.29 | 129.77 | 0.9963 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.89 | 203.28 | 0.9981 | 345.45 | 345.85 | 0.9988 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 69.46 | 80.66 | 0.8611 | 147.98 | 172.63 | 0.8572 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 133.72 | 147.75 | 0.9050 | 271.62 | 305.35 | 0.8895 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.649 | 26.081 | 1.0218 | 22.167 | 21.559 | 1.0282 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.315 | 50.764 | 1.0109 | 41.679 | 41.078 | 1.0146 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 31.727 | 30.647 | 1.0352 | 27.551 | 26.490 | 1.0400 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 7.796 | 6.656 | 1.1713 | 8.711 | 7.602 | 1.1459 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.527 | 56.270 | 0.9868 | 47.435 | 47.616 | 0.9962 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.289 | 57.000 | 0.9875 | 48.133 | 48.262 | 0.9973 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 186.15 | 185.08 | 1.0058 | 365.29 | 360.81 | 1.0124 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 289.35 | 289.39 | 0.9999 | 543.47 | 542.29 | 1.0022 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 316.74 | 384.23 | 0.8244 | 702.18 | 895.85 | 0.7838 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 393.78 | 470.53 | 0.8369 | 854.98 | 1071.27 | 0.7981 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.24 | 70.58 | 0.9951 | 130.03 | 130.64 | 0.9954 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.94 | 203.27 | 0.9984 | 345.65 | 346.06 | 0.9988 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 70.45 | 80.13 | 0.8792 | 150.53 | 174.59 | 0.8622 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 135.32 | 149.33 | 0.9061 | 274.01 | 307.77 | 0.8903 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 28.737 | 28.536 | 1.0070 | 23.670 | 23.444 | 1.0096 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.396 | 53.231 | 1.0031 | 43.175 | 42.971 | 1.0047 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 27.034 | 27.870 | 0.9700 | 23.481 | 24.181 | 0.9710 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 3.101 | 3.899 | 0.7953 | 4.641 | 5.305 | 0.8749 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.029 | 56.406 | 0.9579 | 45.866 | 47.625 | 0.9631 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 54.766 | 57.129 | 0.9586 | 46.544 | 48.276 | 0.9641 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.69 | 193.21 | 0.9921 | 416.90 | 404.11 | 1.0316 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 295.98 | 297.61 | 0.9945 | 599.64 | 585.43 | 1.0243 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 438.42 | 481.70 | 0.9102 | 1039.81 | 1129.61 | 0.9205 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 525.07 | 567.60 | 0.9251 | 1214.84 | 1304.15 | 0.9315 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.71 | 71.55 | 0.9883 | 134.02 | 132.64 | 1.0104 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.76 | 204.80 | 0.9949 | 349.86 | 349.83 | 1.0001 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.16 | 85.93 | 0.9794 | 175.68 | 180.06 | 0.9757 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.75 | 145.19 | 0.9901 | 294.67 | 298.45 | 0.9873 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.089 | 12.013 | 0.9231 | 9.201 | 10.066 | 0.9140 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 35.746 | 36.719 | 0.9735 | 28.698 | 29.587 | 0.9699 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.891 | 16.814 | 0.9451 | 13.656 | 14.472 | 0.9436 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.150 | -7.210 | 1.1304 | -5.269 | -4.446 | 1.1852 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 24.428 | 27.912 | 0.8752 | 20.924 | 23.524 | 0.8895 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 25.180 | 28.602 | 0.8804 | 21.585 | 24.122 | 0.8948 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 485.24 | 581.92 | 0.8339 | 1069.58 | 1325.12 | 0.8072 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 587.68 | 685.03 | 0.8579 | 1245.32 | 1503.39 | 0.8283 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 414.62 | 398.51 | 1.0404 | 944.39 | 922.09 | 1.0242 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 486.10 | 468.54 | 1.0375 | 1086.32 | 1062.23 | 1.0227 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 67.66 | 71.55 | 0.9457 | 124.98 | 132.48 | 0.9434 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.22 | 203.41 | 0.9941 | 343.12 | 345.67 | 0.9926 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.01 | 67.14 | 0.9534 | 132.22 | 147.30 | 0.8976 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 118.81 | 128.46 | 0.9249 | 240.46 | 263.74 | 0.9117 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 49.577 | 47.816 | 1.0368 | 41.103 | 40.072 | 1.0257 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 74.162 | 72.429 | 1.0239 | 60.530 | 59.518 | 1.0170 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 9.686 | 9.081 | 1.0666 | 8.446 | 8.286 | 1.0194 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -14.257 | -14.814 | 0.9624 | -10.411 | -10.548 | 0.9870 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 58.904 | 56.810 | 1.0369 | 49.543 | 48.280 | 1.0262 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 59.563 | 57.529 | 1.0354 | 50.120 | 48.898 | 1.0250 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.72 | 191.22 | 1.0027 | 428.81 | 392.33 | 1.0930 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.05 | 295.74 | 1.0010 | 611.54 | 573.72 | 1.0659 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 474.05 | 463.16 | 1.0235 | 1099.46 | 1087.85 | 1.0107 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 560.69 | 549.05 | 1.0212 | 1274.43 | 1262.35 | 1.0096 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.71 | 71.68 | 0.9866 | 134.02 | 132.72 | 1.0098 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.76 | 205.08 | 0.9936 | 349.86 | 350.01 | 0.9996 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.16 | 85.92 | 0.9795 | 175.67 | 180.06 | 0.9756 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.75 | 145.19 | 0.9900 | 294.66 | 298.46 | 0.9873 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.868 | 12.506 | 0.9490 | 9.839 | 10.136 | 0.9707 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 36.535 | 37.200 | 0.9821 | 29.334 | 29.652 | 0.9893 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 16.863 | 15.019 | 1.1227 | 14.485 | 12.999 | 1.1143 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -7.179 | -9.008 | 0.7969 | -4.441 | -5.921 | 0.7501 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.912 | 26.928 | 1.0365 | 23.354 | 22.758 | 1.0262 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 28.547 | 27.624 | 1.0334 | 23.930 | 23.360 | 1.0244 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 478.88 | 554.28 | 0.8640 | 1079.05 | 1254.11 | 0.8604 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 580.86 | 657.40 | 0.8836 | 1254.03 | 1432.39 | 0.8755 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 394.36 | 414.27 | 0.9519 | 907.69 | 954.48 | 0.9510 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 464.80 | 485.42 | 0.9575 | 1048.28 | 1096.26 | 0.9562 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 69.89 | 71.56 | 0.9766 | 131.39 | 132.42 | 0.9922 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.13 | 203.56 | 0.9930 | 344.32 | 345.69 | 0.9961 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.83 | 66.60 | 0.9885 | 145.11 | 145.19 | 0.9994 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 127.96 | 127.26 | 1.0056 | 263.27 | 260.71 | 1.0098 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 48.043 | 47.073 | 1.0206 | 40.370 | 39.371 | 1.0254 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 72.646 | 71.687 | 1.0134 | 59.813 | 58.822 | 1.0169 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.337 | 9.813 | 1.0533 | 9.328 | 8.738 | 1.0676 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.584 | -14.069 | 0.9655 | -9.520 | -10.082 | 0.9443 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.432 | 56.287 | 0.9848 | 47.374 | 47.595 | 0.9953 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 56.124 | 56.972 | 0.9851 | 47.974 | 48.190 | 0.9955 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 188.90 | 191.46 | 0.9866 | 413.42 | 389.47 | 1.0615 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 293.35 | 295.82 | 0.9916 | 596.20 | 570.82 | 1.0445 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 452.63 | 451.49 | 1.0025 | 1051.90 | 1077.89 | 0.9759 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 539.26 | 537.40 | 1.0035 | 1226.81 | 1252.51 | 0.9795 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.82 | 71.55 | 0.9898 | 134.08 | 132.65 | 1.0108 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 204.02 | 204.81 | 0.9962 | 350.01 | 349.84 | 1.0005 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.16 | 85.92 | 0.9794 | 175.67 | 180.07 | 0.9756 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.75 | 145.19 | 0.9901 | 294.66 | 298.46 | 0.9873 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 15.040 | 15.205 | 0.9891 | 12.225 | 12.530 | 0.9757 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.725 | 39.900 | 0.9956 | 31.729 | 32.053 | 0.9899 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.330 | 12.891 | 0.9564 | 10.725 | 11.410 | 0.9400 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.716 | -11.130 | 1.0526 | -8.204 | -7.507 | 1.0928 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.369 | 26.969 | 1.0148 | 22.950 | 23.068 | 0.9949 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 28.009 | 27.699 | 1.0112 | 23.525 | 23.690 | 0.9930 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 450.97 | 528.49 | 0.8533 | 1013.73 | 1197.26 | 0.8467 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 553.43 | 630.65 | 0.8776 | 1189.79 | 1372.23 | 0.8670 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 404.93 | 411.53 | 0.9840 | 922.37 | 943.33 | 0.9778 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 476.39 | 482.67 | 0.9870 | 1064.26 | 1085.10 | 0.9808 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 70.03 | 69.78 | 1.0037 | 131.46 | 127.92 | 1.0277 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.20 | 203.62 | 0.9931 | 344.40 | 345.14 | 0.9978 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.36 | 65.41 | 0.9991 | 143.24 | 135.25 | 1.0591 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 126.75 | 120.07 | 1.0556 | 260.13 | 243.26 | 1.0694 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 43.319 | 44.287 | 0.9781 | 36.282 | 37.052 | 0.9792 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 67.908 | 68.895 | 0.9857 | 55.714 | 56.495 | 0.9862 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.369 | 12.144 | 1.0185 | 10.801 | 10.546 | 1.0242 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.577 | -11.787 | 0.9822 | -8.064 | -8.311 | 0.9703 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 53.886 | 56.431 | 0.9549 | 45.776 | 47.598 | 0.9617 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.550 | 57.108 | 0.9552 | 46.357 | 48.184 | 0.9621 |
| leakage A=0 B=0 CIN=0 (pW) | 32.575 | 32.363 | 1.0066 | 36.622 | 36.622 | 1.0000 |
| leakage A=0 B=0 CIN=1 (pW) | 38.033 | 37.773 | 1.0069 | 38.803 | 34.701 | 1.1182 |
| leakage A=0 B=1 CIN=0 (pW) | 40.149 | 35.610 | 1.1275 | 39.485 | 35.107 | 1.1247 |
| leakage A=0 B=1 CIN=1 (pW) | 24.571 | 40.040 | 0.6137 | 25.773 | 35.988 | 0.7161 |
| leakage A=1 B=0 CIN=0 (pW) | 30.436 | 35.236 | 0.8638 | 26.154 | 34.686 | 0.7540 |
| leakage A=1 B=0 CIN=1 (pW) | 37.668 | 35.609 | 1.0578 | 39.701 | 35.090 | 1.1314 |
| leakage A=1 B=1 CIN=0 (pW) | 35.311 | 33.089 | 1.0672 | 38.953 | 33.705 | 1.1557 |
| leakage A=1 B=1 CIN=1 (pW) | 37.273 | 43.253 | 0.8618 | 34.047 | 34.727 | 0.9804 |

Largest |ours / kit - 1|: tt: delays and transitions 19.1 %, cycle energy 12.5 %, input cap 10.8 %, leakage 38.6 %; ss: delays and transitions 24.9 %, cycle energy 11.1 %, input cap 11.3 %, leakage 28.4 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
