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
| 5 | B | 0.420 | contacted |
| 6 | A | 0.420 | contacted |
| 7 | A | 0.940 | break |
| 8 | B | 0.420 | contacted |
| 9 | CIN | 0.420 | contacted |
| 10 | cobar | 0.420 | contacted |
| 11 | CIN | 0.420 | contacted |
| 12 | B | 0.420 | uncontacted |
| 13 | A | 0.425 | uncontacted |
| 14 | sumbar | 0.575 | contacted |

Pitches: 9 contacted, 3 uncontacted, 1 break. Sum of the pitches plus 0.530 um from the last gate to the right edge: 7.360 um; 16 sites = 7.36 um.

One site less (15 sites = 6.90 um) does not fit: the strip at the least pitches of rules (a)-(c) needs 6.74 um, within the library's aim of 15 sites (viafinger/library.yaml aims.width_sites), but its gate contacts need 0.50 um more (7.24 um): the COUT inverter's contact (column 0) can sit only at licon y 1.075 (licon.diff_space above its 0.65 um n diffusion, licon.pdiff_space below its 1.00 um p diffusion), and A's next to it shares that window (the inverter's wide diffusion runs to poly.diff_space short of A's gate), so their poly pads need poly.space side by side: the inverter's pad li.space from COUT's edge strap (its licon 0.04 right of its gate), A's flush against its uncontacted x1 node (0.06 left of its gate, poly.space to B's gate), a gap of 0.430 um instead of 0.27; the SUM inverter and A's contact at the 3-stack's end the same (0.425 um, with sumbar's riser between them); the 3-stack's contacts protrude past their gates into the uncontacted y2 and y3 (0.270 and 0.275 um instead of 0.21), and B's at 2, flush beside x1, into the cobar node (0.330 um). Fifteen sites would need contacts off their gate columns: gates 1-5 jogging right in poly by about 0.16 um into the break's room, and the sum stage's gates jogging left for the 3-stack and the SUM inverter, where no break gives room.

met1 inside the cell: 3 shapes off the rails (in the LEF the pin's shapes where on a pin's net, else OBS), for these uses:

| met1 | reason |
|---|---|
| track 3: A (the pin) | A's four gates (contacts at 1, 5/6 and 12) alternate with B's and CIN's along the band; a met1 bus along the router's track is the pin, reached anywhere along it (the kit's fa_1 draws A so) |
| track 4: B (the pin) | as A: B's contacts at 2, 4, 7 and 11 |
| track 5: cobar (OBS) | cobar runs from its p run (left of B's contact at 2) to column 9's contact across every input's span; CIN takes the band's li1 and the stub tracks carry the x2 and y1 stubs (the kit's fa_1 has one OBS strap too) |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap CIN tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap CIN ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 1325 | 1503 | 348.4 | 439.9 | 783.5 | 953.4 | 28.41 | 28.76 | 24.14 | 24.46 | 23.15 | 23.52 | 19.62 | 19.94 | 36.62 | 35.08 | 43.25 | 36.62 | 7.592 | 6.563 | 4.955 | 7.925 | 6.863 | 5.236 | - |
| cdl = carry p 0.55, sum n 0.36 (chosen) | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 477 | 579.6 | 1073 | 1250 | 316.9 | 406.5 | 701.5 | 866.7 | 27.71 | 28.11 | 23.6 | 23.97 | 22.48 | 22.85 | 18.97 | 19.3 | 34.5 | 34.94 | 37.77 | 36.62 | 7.025 | 7.191 | 4.935 | 7.366 | 7.44 | 5.14 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 565.2 | 668.2 | 1287 | 1465 | 342.9 | 434.1 | 765.7 | 934.7 | 27.96 | 28.32 | 23.73 | 24.07 | 22.59 | 22.95 | 19.05 | 19.36 | 36.62 | 35.03 | 43.25 | 36.52 | 6.885 | 7.05 | 4.906 | 7.195 | 7.265 | 5.103 | meets the rule |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 553.6 | 656.6 | 1258 | 1436 | 340.2 | 431.3 | 767 | 935.9 | 27.6 | 27.97 | 23.42 | 23.75 | 22.42 | 22.78 | 18.89 | 19.21 | 36.66 | 35.07 | 43.25 | 36.6 | 6.755 | 6.921 | 4.839 | 7.052 | 7.122 | 5.03 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 556 | 658.7 | 1304 | 1482 | 337.4 | 428.3 | 761.8 | 930.1 | 27.5 | 27.86 | 23.28 | 23.62 | 22.26 | 22.62 | 18.73 | 19.05 | 36.69 | 35.07 | 43.25 | 36.62 | 6.757 | 6.941 | 4.811 | 7.055 | 7.142 | 4.993 | fails: mean leakage tt (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 579.3 | 682.3 | 1324 | 1502 | 338.5 | 429.6 | 762 | 930.7 | 28.36 | 28.73 | 24.14 | 24.46 | 22.8 | 23.16 | 19.25 | 19.56 | 36.75 | 35.12 | 43.25 | 36.6 | 7.079 | 7.237 | 5 | 7.388 | 7.456 | 5.2 | fails: worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), input cap B tt (fF) |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 484.2 | 587 | 1101 | 1274 | 322 | 411.9 | 705.5 | 871.3 | 28.13 | 28.54 | 23.95 | 24.31 | 22.81 | 23.19 | 19.28 | 19.61 | 34.43 | 34.9 | 37.77 | 36.52 | 7.152 | 7.3 | 5.029 | 7.506 | 7.563 | 5.249 | fails: input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 574.9 | 678 | 1313 | 1491 | 330.8 | 420.4 | 730.4 | 895.9 | 28.42 | 28.77 | 24.18 | 24.48 | 23.23 | 23.6 | 19.66 | 19.98 | 34.85 | 34.96 | 40.52 | 36.52 | 7.154 | 7.281 | 5.104 | 7.51 | 7.542 | 5.347 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), input cap B tt (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | 474.2 | 559.5 | 1103 | 1276 | 310.1 | 399.1 | 665.5 | 828.8 | 28.61 | 29.02 | 24.35 | 24.73 | 23.14 | 23.53 | 19.57 | 19.9 | 34.31 | 35.2 | 37.77 | 36.77 | 7.375 | 7.479 | 5.102 | 7.742 | 7.779 | 5.353 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean leakage ss (pW), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 468 | 570.6 | 1061 | 1232 | 314.8 | 404.3 | 704.5 | 869.9 | 27.55 | 27.95 | 23.47 | 23.83 | 22.3 | 22.68 | 18.82 | 19.14 | 34.54 | 34.98 | 37.93 | 36.71 | 6.892 | 7.062 | 4.868 | 7.221 | 7.296 | 5.067 | fails: worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 476.1 | 578.8 | 1072 | 1250 | 302.9 | 390.9 | 670.1 | 832.1 | 28.5 | 28.87 | 24.36 | 24.7 | 22.93 | 23.31 | 19.42 | 19.75 | 32.77 | 34.91 | 34.54 | 36.71 | 7.156 | 7.293 | 5.067 | 7.53 | 7.573 | 5.312 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 544.5 | 647.2 | 1274 | 1453 | 334.8 | 425.6 | 762.9 | 931.2 | 27.14 | 27.5 | 22.97 | 23.3 | 22.09 | 22.45 | 18.58 | 18.9 | 36.73 | 35.11 | 43.25 | 36.71 | 6.625 | 6.812 | 4.744 | 6.91 | 6.999 | 4.921 | fails: mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 475.2 | 578 | 1101 | 1274 | 319.9 | 409.7 | 708.6 | 874.5 | 27.81 | 28.21 | 23.69 | 24.05 | 22.64 | 23.01 | 19.13 | 19.45 | 34.47 | 34.93 | 37.93 | 36.6 | 7.023 | 7.171 | 4.963 | 7.363 | 7.419 | 5.177 | meets the rule |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 554.2 | 657.1 | 1300 | 1479 | 323.4 | 412.7 | 730.2 | 895.2 | 28 | 28.36 | 23.83 | 24.13 | 22.73 | 23.09 | 19.19 | 19.51 | 34.96 | 35.04 | 40.52 | 36.71 | 6.895 | 7.043 | 4.943 | 7.224 | 7.275 | 5.165 | fails: worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 565.7 | 668.6 | 1330 | 1508 | 326.1 | 415.4 | 729 | 894 | 28.17 | 28.52 | 23.96 | 24.27 | 22.9 | 23.27 | 19.34 | 19.66 | 34.92 | 35 | 40.52 | 36.62 | 7.027 | 7.172 | 5.01 | 7.37 | 7.419 | 5.237 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps) |

Variants that do not fit:

- inv 0.55/0.84: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: cdl = carry p 0.55, sum n 0.36 (carry n 0.42, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__fa_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__fa_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 18 arcs: every input to every output under every sensitizing side-input vector (9 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 476.98 | 581.92 | 0.8197 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 579.56 | 685.03 | 0.8460 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1072.92 | 1325.11 | 0.8097 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1250.23 | 1503.39 | 0.8316 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 316.86 | 348.36 | 0.9096 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 406.46 | 439.95 | 0.9239 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 701.46 | 783.46 | 0.8953 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 866.75 | 953.43 | 0.9091 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 27.710 | 28.405 | 0.9755 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 28.114 | 28.765 | 0.9774 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 23.602 | 24.140 | 0.9777 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 23.966 | 24.455 | 0.9800 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.478 | 23.150 | 0.9710 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 22.852 | 23.516 | 0.9718 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 18.971 | 19.623 | 0.9668 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.296 | 19.942 | 0.9676 | ratio <= 1 | met |
| mean leakage (pW) | tt | 34.502 | 36.622 | 0.9421 | ratio <= 1 | met |
| mean leakage (pW) | ss | 34.942 | 35.078 | 0.9961 | ratio <= 1 | met |
| worst leakage (pW) | tt | 37.773 | 43.253 | 0.8733 | ratio <= 1 | met |
| worst leakage (pW) | ss | 36.622 | 36.622 | 1.0000 | ratio <= 1 | met |
| input cap A (fF) | tt | 7.0246 | 7.5918 | 0.9253 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 7.1907 | 6.5630 | 1.0956 | ratio <= 1.1 | met |
| input cap CIN (fF) | tt | 4.9345 | 4.9547 | 0.9959 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 7.3663 | 7.9253 | 0.9295 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.4400 | 6.8626 | 1.0841 | ratio <= 1.1 | met |
| input cap CIN (fF) | ss | 5.1398 | 5.2359 | 0.9817 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1600 | 0.1600 | 1.0000 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1599 | 0.1598 | 1.0006 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 16 | 16 | 1.0000 | 16 | 16 | 1.0000 |
| nfet W total (um) | 5.92 | 6.34 | 0.9338 | 5.92 | 6.34 | 0.9338 |
| pfet W total (um) | 7.69 | 7.04 | 1.0923 | 7.69 | 7.04 | 1.0923 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 190.85 | 196.61 | 0.9707 | 378.77 | 393.37 | 0.9629 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 294.24 | 300.14 | 0.9804 | 557.04 | 572.04 | 0.9738 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 346.30 | 437.05 | 0.7924 | 758.35 | 1025.56 | 0.7395 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 423.47 | 523.81 | 0.8084 | 911.19 | 1201.24 | 0.7585 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.45 | 68.87 | 0.9940 | 124.93 | 126.19 | 0.9900 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.80 | 203.27 | 0.9977 | 343.77 | 345.11 | 0.9961 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 68.26 | 80.68 | 0.8461 | 137.99 | 167.73 | 0.8227 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 126.32 | 142.03 | 0.8893 | 252.68 | 290.13 | 0.8709 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 25.276 | 25.418 | 0.9944 | 21.080 | 21.144 | 0.9970 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 49.965 | 50.127 | 0.9968 | 40.588 | 40.681 | 0.9977 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 29.461 | 31.397 | 0.9383 | 25.149 | 27.198 | 0.9246 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 5.530 | 7.438 | 0.7434 | 6.305 | 8.329 | 0.7570 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.737 | 56.722 | 0.9650 | 46.177 | 48.256 | 0.9569 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 55.495 | 57.447 | 0.9660 | 46.846 | 48.910 | 0.9578 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 197.72 | 190.31 | 1.0389 | 391.98 | 373.86 | 1.0485 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 301.32 | 294.06 | 1.0247 | 570.66 | 553.11 | 1.0317 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 352.99 | 410.39 | 0.8601 | 787.93 | 956.57 | 0.8237 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 430.21 | 497.15 | 0.8654 | 940.90 | 1132.23 | 0.8310 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.91 | 70.36 | 0.9937 | 128.55 | 129.77 | 0.9906 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.82 | 203.28 | 0.9977 | 344.59 | 345.85 | 0.9963 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 68.73 | 80.66 | 0.8520 | 145.59 | 172.63 | 0.8434 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 132.94 | 147.75 | 0.8997 | 268.88 | 305.35 | 0.8806 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.964 | 26.082 | 1.0338 | 22.412 | 21.559 | 1.0396 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.649 | 50.764 | 1.0174 | 41.937 | 41.078 | 1.0209 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 29.744 | 30.647 | 0.9705 | 25.859 | 26.490 | 0.9762 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 5.826 | 6.656 | 0.8753 | 7.028 | 7.602 | 0.9245 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.421 | 56.269 | 0.9849 | 47.204 | 47.616 | 0.9914 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.227 | 57.000 | 0.9864 | 47.932 | 48.262 | 0.9932 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 187.72 | 185.08 | 1.0143 | 364.28 | 360.81 | 1.0096 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 291.07 | 289.39 | 1.0058 | 542.56 | 542.29 | 1.0005 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 319.70 | 384.23 | 0.8320 | 696.55 | 895.85 | 0.7775 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 396.37 | 470.53 | 0.8424 | 848.37 | 1071.27 | 0.7919 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.09 | 70.57 | 0.9932 | 129.29 | 130.64 | 0.9897 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.76 | 203.27 | 0.9975 | 344.79 | 346.06 | 0.9963 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 69.63 | 80.13 | 0.8690 | 147.98 | 174.60 | 0.8475 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 134.42 | 149.33 | 0.9001 | 271.17 | 307.77 | 0.8811 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 28.771 | 28.535 | 1.0083 | 23.723 | 23.444 | 1.0119 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.464 | 53.230 | 1.0044 | 43.249 | 42.971 | 1.0065 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 25.942 | 27.870 | 0.9308 | 22.122 | 24.181 | 0.9149 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 2.032 | 3.899 | 0.5211 | 3.294 | 5.305 | 0.6210 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.713 | 56.405 | 0.9700 | 45.845 | 47.625 | 0.9626 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 55.496 | 57.129 | 0.9714 | 46.543 | 48.276 | 0.9641 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 186.74 | 193.21 | 0.9665 | 416.83 | 404.11 | 1.0315 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 290.92 | 297.61 | 0.9775 | 598.85 | 585.43 | 1.0229 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 458.76 | 481.70 | 0.9524 | 1061.31 | 1129.61 | 0.9395 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 543.42 | 567.60 | 0.9574 | 1232.46 | 1304.15 | 0.9450 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.33 | 71.54 | 0.9830 | 132.46 | 132.64 | 0.9986 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.79 | 204.80 | 0.9951 | 349.06 | 349.83 | 0.9978 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.04 | 85.93 | 0.9663 | 172.23 | 180.06 | 0.9565 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.90 | 145.19 | 0.9773 | 290.08 | 298.45 | 0.9720 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.253 | 12.013 | 0.9367 | 9.055 | 10.066 | 0.8995 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 35.952 | 36.718 | 0.9791 | 28.566 | 29.587 | 0.9655 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.304 | 16.814 | 0.9102 | 13.037 | 14.472 | 0.9008 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.603 | -7.210 | 1.1933 | -5.875 | -4.446 | 1.3214 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 26.510 | 27.913 | 0.9497 | 22.091 | 23.524 | 0.9391 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.196 | 28.602 | 0.9508 | 22.692 | 24.122 | 0.9407 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 471.11 | 581.92 | 0.8096 | 1044.98 | 1325.11 | 0.7886 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 573.68 | 685.03 | 0.8375 | 1222.30 | 1503.39 | 0.8130 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 380.03 | 398.51 | 0.9536 | 874.37 | 922.09 | 0.9483 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 449.12 | 468.54 | 0.9585 | 1012.33 | 1062.23 | 0.9530 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 69.00 | 71.55 | 0.9644 | 128.26 | 132.48 | 0.9681 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 201.90 | 203.40 | 0.9926 | 342.71 | 345.67 | 0.9914 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.25 | 67.14 | 0.9718 | 142.97 | 147.30 | 0.9706 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 126.76 | 128.46 | 0.9867 | 260.03 | 263.74 | 0.9859 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 45.774 | 47.816 | 0.9573 | 37.976 | 40.072 | 0.9477 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 70.403 | 72.429 | 0.9720 | 57.434 | 59.518 | 0.9650 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 8.956 | 9.081 | 0.9862 | 8.267 | 8.286 | 0.9978 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -14.939 | -14.814 | 1.0084 | -10.560 | -10.548 | 1.0012 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.731 | 56.810 | 0.9634 | 46.160 | 48.280 | 0.9561 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.457 | 57.530 | 0.9640 | 46.779 | 48.898 | 0.9567 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 185.96 | 191.22 | 0.9725 | 406.43 | 392.33 | 1.0359 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 290.27 | 295.74 | 0.9815 | 588.53 | 573.72 | 1.0258 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 439.89 | 463.16 | 0.9497 | 1021.44 | 1087.82 | 0.9390 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 524.54 | 549.05 | 0.9554 | 1192.56 | 1262.31 | 0.9447 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.46 | 71.67 | 0.9831 | 132.53 | 132.72 | 0.9986 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 204.07 | 205.08 | 0.9951 | 349.22 | 350.01 | 0.9977 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.03 | 85.93 | 0.9663 | 172.23 | 180.06 | 0.9565 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.90 | 145.19 | 0.9773 | 290.09 | 298.46 | 0.9720 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 12.328 | 12.507 | 0.9857 | 9.910 | 10.137 | 0.9777 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 37.010 | 37.200 | 0.9949 | 29.414 | 29.652 | 0.9920 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.685 | 15.019 | 1.0444 | 13.687 | 12.999 | 1.0530 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.330 | -9.008 | 0.9247 | -5.225 | -5.921 | 0.8824 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 25.477 | 26.928 | 0.9461 | 21.343 | 22.758 | 0.9378 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 26.167 | 27.624 | 0.9473 | 21.942 | 23.360 | 0.9393 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 476.98 | 554.28 | 0.8605 | 1072.92 | 1254.11 | 0.8555 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 579.56 | 657.40 | 0.8816 | 1250.23 | 1432.39 | 0.8728 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 404.99 | 414.27 | 0.9776 | 926.93 | 954.48 | 0.9711 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 475.09 | 485.41 | 0.9787 | 1066.22 | 1096.26 | 0.9726 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 69.01 | 71.56 | 0.9643 | 128.15 | 132.42 | 0.9678 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.33 | 203.55 | 0.9940 | 342.72 | 345.68 | 0.9914 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.74 | 66.60 | 0.9720 | 140.94 | 145.19 | 0.9707 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 125.50 | 127.26 | 0.9862 | 256.81 | 260.71 | 0.9850 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 46.058 | 47.073 | 0.9784 | 38.685 | 39.371 | 0.9826 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 70.687 | 71.688 | 0.9860 | 58.143 | 58.822 | 0.9885 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.705 | 9.813 | 1.0909 | 9.599 | 8.738 | 1.0986 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.185 | -14.069 | 0.9372 | -9.227 | -10.082 | 0.9153 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.388 | 56.287 | 0.9840 | 47.160 | 47.596 | 0.9909 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 56.105 | 56.972 | 0.9848 | 47.771 | 48.190 | 0.9913 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 186.92 | 191.46 | 0.9763 | 403.92 | 389.47 | 1.0371 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 291.05 | 295.82 | 0.9839 | 585.98 | 570.82 | 1.0266 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 429.91 | 451.49 | 0.9522 | 1017.14 | 1077.89 | 0.9436 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 514.59 | 537.40 | 0.9575 | 1188.39 | 1252.51 | 0.9488 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.33 | 71.54 | 0.9830 | 132.47 | 132.65 | 0.9986 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.80 | 204.81 | 0.9951 | 349.07 | 349.84 | 0.9978 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.04 | 85.93 | 0.9663 | 172.24 | 180.07 | 0.9565 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.90 | 145.19 | 0.9774 | 290.08 | 298.46 | 0.9719 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.963 | 15.205 | 0.9841 | 12.301 | 12.530 | 0.9818 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.645 | 39.900 | 0.9936 | 31.811 | 32.053 | 0.9924 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.518 | 12.891 | 0.9710 | 10.808 | 11.410 | 0.9472 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.492 | -11.131 | 1.0325 | -8.101 | -7.507 | 1.0791 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 25.563 | 26.967 | 0.9479 | 21.705 | 23.068 | 0.9409 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 26.290 | 27.698 | 0.9492 | 22.329 | 23.689 | 0.9426 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 443.89 | 528.49 | 0.8399 | 984.37 | 1197.26 | 0.8222 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 545.75 | 630.65 | 0.8654 | 1158.82 | 1372.23 | 0.8445 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 396.81 | 411.53 | 0.9642 | 897.74 | 943.33 | 0.9517 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 466.89 | 482.67 | 0.9673 | 1037.00 | 1085.10 | 0.9557 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 67.94 | 69.77 | 0.9738 | 125.11 | 127.91 | 0.9781 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.38 | 203.62 | 0.9939 | 342.88 | 345.14 | 0.9935 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 63.20 | 65.41 | 0.9662 | 129.76 | 135.25 | 0.9594 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 117.56 | 120.07 | 0.9791 | 237.33 | 243.26 | 0.9756 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 42.239 | 44.287 | 0.9538 | 34.928 | 37.052 | 0.9427 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 66.854 | 68.895 | 0.9704 | 54.373 | 56.495 | 0.9624 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.396 | 12.144 | 1.0207 | 10.836 | 10.546 | 1.0275 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.534 | -11.787 | 0.9786 | -8.022 | -8.311 | 0.9652 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.635 | 56.431 | 0.9682 | 45.764 | 47.598 | 0.9615 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.319 | 57.108 | 0.9687 | 46.350 | 48.184 | 0.9620 |
| leakage A=0 B=0 CIN=0 (pW) | 32.575 | 32.363 | 1.0065 | 36.622 | 36.622 | 1.0000 |
| leakage A=0 B=0 CIN=1 (pW) | 37.773 | 37.773 | 1.0000 | 34.717 | 34.701 | 1.0005 |
| leakage A=0 B=1 CIN=0 (pW) | 35.610 | 35.610 | 1.0000 | 34.985 | 35.107 | 0.9965 |
| leakage A=0 B=1 CIN=1 (pW) | 34.338 | 40.040 | 0.8576 | 35.367 | 35.988 | 0.9828 |
| leakage A=1 B=0 CIN=0 (pW) | 35.236 | 35.236 | 1.0000 | 34.740 | 34.686 | 1.0015 |
| leakage A=1 B=0 CIN=1 (pW) | 32.890 | 35.609 | 0.9236 | 34.950 | 35.090 | 0.9960 |
| leakage A=1 B=1 CIN=0 (pW) | 30.322 | 33.089 | 0.9164 | 34.109 | 33.705 | 1.0120 |
| leakage A=1 B=1 CIN=1 (pW) | 37.273 | 43.253 | 0.8618 | 34.047 | 34.727 | 0.9804 |

Largest |ours / kit - 1|: tt: delays and transitions 20.8 %, cycle energy 5.4 %, input cap 9.6 %, leakage 14.2 %; ss: delays and transitions 26.1 %, cycle energy 6.2 %, input cap 8.4 %, leakage 2.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
<!-- inputs c2f5b78a04a7f010 -->
