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

One site less (15 sites = 6.90 um) does not fit: the strip places (one strip with a two-finger output inverter, the issue's arithmetic, needs 6.64 um plus the contact widening the generator's rule (d) adds, about 0.22 um: 6.86 um), but it does not route: around e6 (the cobar-gated device of the sum stage) all three inputs have gates on both sides, so A, B, CIN and cobar need four tracks a gate contact can reach there; with two contact levels the band offers three (two met1 tracks at the contact levels and one li1 or met1 track between them, which exclude each other at a riser), and the rows are taken by the x2/y1 stubs and the internal nets' n-p joins. At 16 sites the same band leaves, right of e6, just the three places where the input pins reach a free met1 track of the router. The kit's own fa_1 (16 sites) solves the count with its A and B buses on met1 as pins.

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

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap CIN tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap CIN ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 1325 | 1503 | 348.4 | 439.9 | 783.5 | 953.4 | 28.41 | 28.76 | 24.14 | 24.46 | 23.15 | 23.52 | 19.62 | 19.94 | 36.62 | 35.08 | 43.25 | 36.62 | 7.592 | 6.563 | 4.955 | 7.925 | 6.863 | 5.236 | - |
| cdl = carry p 0.55, n 0.36 (chosen) | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.3 | 580.7 | 1100 | 1274 | 320.1 | 410.3 | 718.8 | 885.6 | 29.18 | 29.55 | 24.55 | 24.88 | 22.77 | 23.12 | 19.29 | 19.6 | 34.54 | 34.98 | 40.26 | 39.7 | 6.929 | 7.141 | 4.869 | 7.004 | 7.491 | 5.146 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.2 | 669.8 | 1285 | 1460 | 348.2 | 440 | 779.7 | 950 | 29.55 | 29.87 | 24.75 | 25.05 | 23.03 | 23.37 | 19.5 | 19.8 | 36.62 | 35.03 | 43.25 | 39.85 | 6.887 | 7.139 | 4.92 | 6.938 | 7.467 | 5.193 | fails: mean delay @ 0.02 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.3 | 660.9 | 1255 | 1430 | 345.5 | 437.2 | 780.9 | 951.2 | 29.23 | 29.56 | 24.49 | 24.8 | 22.86 | 23.2 | 19.34 | 19.64 | 36.66 | 35.07 | 43.25 | 39.85 | 6.758 | 7.008 | 4.853 | 6.793 | 7.321 | 5.12 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 559.8 | 662.4 | 1305 | 1481 | 342.8 | 434.3 | 776.1 | 945.7 | 29.12 | 29.44 | 24.39 | 24.7 | 22.7 | 23.04 | 19.18 | 19.49 | 36.69 | 35.07 | 43.25 | 39.81 | 6.792 | 7.012 | 4.81 | 6.828 | 7.326 | 5.069 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 490.9 | 593.5 | 1139 | 1316 | 327.3 | 417.8 | 719.4 | 886.6 | 29.95 | 30.32 | 25.18 | 25.51 | 23.28 | 23.63 | 19.76 | 20.07 | 34.43 | 34.9 | 40.15 | 39.74 | 7.153 | 7.402 | 5.047 | 7.259 | 7.779 | 5.344 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 581.7 | 684.6 | 1318 | 1494 | 335.5 | 425.7 | 742.8 | 909.4 | 30.46 | 30.8 | 25.66 | 25.95 | 23.68 | 24.03 | 20.12 | 20.43 | 34.85 | 34.96 | 40.52 | 39.85 | 7.089 | 7.41 | 5.154 | 7.188 | 7.784 | 5.474 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.1 | 675.3 | 1248 | 1453 | 348.2 | 455.7 | 765.7 | 959.9 | 27.96 | 28.28 | 23.43 | 23.71 | 21.71 | 22.03 | 18.38 | 18.66 | 35.73 | 34.02 | 43.16 | 38.85 | 6.911 | 7.147 | 4.922 | 6.964 | 7.477 | 5.195 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), worst leakage ss (pW), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.2 | 587.7 | 1100 | 1274 | 322.2 | 412.4 | 715.8 | 882.4 | 29.48 | 29.85 | 24.79 | 25.13 | 22.94 | 23.29 | 19.45 | 19.76 | 34.5 | 34.94 | 40.15 | 39.7 | 7.058 | 7.275 | 4.936 | 7.149 | 7.639 | 5.22 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 490.8 | 593.5 | 1086 | 1263 | 307.7 | 396.2 | 683 | 846.2 | 30.12 | 30.45 | 25.43 | 25.74 | 23.41 | 23.77 | 19.9 | 20.23 | 32.77 | 34.91 | 37.67 | 39.7 | 7.131 | 7.407 | 5.103 | 7.254 | 7.804 | 5.427 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 551.1 | 653.6 | 1276 | 1451 | 340.1 | 431.5 | 777.2 | 946.9 | 28.82 | 29.15 | 24.15 | 24.46 | 22.53 | 22.87 | 19.03 | 19.33 | 36.73 | 35.11 | 43.25 | 39.81 | 6.663 | 6.878 | 4.743 | 6.684 | 7.179 | 4.995 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 488.6 | 586.5 | 1139 | 1316 | 325.2 | 415.6 | 722.6 | 889.9 | 29.64 | 30.01 | 24.9 | 25.23 | 23.1 | 23.45 | 19.6 | 19.91 | 34.47 | 34.93 | 40.26 | 39.74 | 7.024 | 7.271 | 4.979 | 7.114 | 7.634 | 5.27 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 565.8 | 668.6 | 1311 | 1487 | 328.2 | 418 | 742.9 | 909.2 | 29.81 | 30.14 | 25.08 | 25.37 | 23.17 | 23.52 | 19.65 | 19.96 | 34.96 | 35.04 | 40.52 | 39.81 | 6.865 | 7.149 | 4.977 | 6.934 | 7.496 | 5.276 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 574.6 | 677.4 | 1340 | 1516 | 330.9 | 420.7 | 741.8 | 908 | 30.11 | 30.44 | 25.32 | 25.61 | 23.35 | 23.7 | 19.8 | 20.12 | 34.92 | 35 | 40.52 | 39.81 | 6.994 | 7.283 | 5.044 | 7.079 | 7.644 | 5.35 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: cdl = carry p 0.55, n 0.36 (carry n 0.36, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__fa_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__fa_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 18 arcs: every input to every output under every sensitizing side-input vector (9 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 478.54 | 581.92 | 0.8223 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 580.99 | 685.03 | 0.8481 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1101.82 | 1325.12 | 0.8315 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1277.19 | 1503.39 | 0.8495 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 320.38 | 348.36 | 0.9197 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 410.56 | 439.95 | 0.9332 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 719.65 | 783.46 | 0.9185 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 886.49 | 953.43 | 0.9298 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 29.193 | 28.405 | 1.0277 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | tt | 29.563 | 28.765 | 1.0277 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.005 pF (fJ) | ss | 24.561 | 24.140 | 1.0174 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | ss | 24.893 | 24.455 | 1.0179 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.781 | 23.150 | 0.9841 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 23.133 | 23.516 | 0.9837 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 19.305 | 19.623 | 0.9838 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.619 | 19.942 | 0.9838 | ratio <= 1 | met |
| mean leakage (pW) | tt | 34.543 | 36.622 | 0.9432 | ratio <= 1 | met |
| mean leakage (pW) | ss | 34.979 | 35.078 | 0.9972 | ratio <= 1 | met |
| worst leakage (pW) | tt | 40.264 | 43.253 | 0.9309 | ratio <= 1 | met |
| worst leakage (pW) | ss | 39.701 | 36.622 | 1.0841 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 6.9265 | 7.5918 | 0.9124 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 7.1391 | 6.5631 | 1.0878 | ratio <= 1.1 | met |
| input cap CIN (fF) | tt | 4.8687 | 4.9548 | 0.9826 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 6.9995 | 7.9253 | 0.8832 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.4883 | 6.8627 | 1.0912 | ratio <= 1.1 | met |
| input cap CIN (fF) | ss | 5.1447 | 5.2357 | 0.9826 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1600 | 0.1600 | 1.0000 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1599 | 0.1598 | 1.0006 | ratio >= 0.95 | met |

Aims not met: 5, each a row of UNMET.md (`viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/tt`, `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/tt`, `viafinger_hd__fa_1/worst_energy_per_transition@0.005pF/ss`, `viafinger_hd__fa_1/worst_energy_per_transition@0.02pF/ss`, `viafinger_hd__fa_1/worst_leakage/ss`).

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 16 | 16 | 1.0000 | 16 | 16 | 1.0000 |
| nfet W total (um) | 5.62 | 6.34 | 0.8864 | 5.62 | 6.34 | 0.8864 |
| pfet W total (um) | 7.69 | 7.04 | 1.0923 | 7.69 | 7.04 | 1.0923 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 195.34 | 196.62 | 0.9935 | 412.14 | 393.37 | 1.0477 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 298.98 | 300.14 | 0.9961 | 592.47 | 572.04 | 1.0357 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 346.91 | 437.05 | 0.7938 | 752.39 | 1025.56 | 0.7336 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 423.63 | 523.81 | 0.8087 | 903.85 | 1201.24 | 0.7524 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.84 | 68.86 | 0.9996 | 128.83 | 126.19 | 1.0209 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.93 | 203.27 | 0.9983 | 346.18 | 345.11 | 1.0031 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 67.19 | 80.68 | 0.8329 | 136.17 | 167.73 | 0.8118 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 125.78 | 142.03 | 0.8856 | 251.95 | 290.13 | 0.8684 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.052 | 25.419 | 1.0249 | 21.313 | 21.144 | 1.0080 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 50.723 | 50.128 | 1.0119 | 40.817 | 40.681 | 1.0033 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 32.750 | 31.398 | 1.0431 | 27.848 | 27.198 | 1.0239 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 8.832 | 7.438 | 1.1874 | 9.017 | 8.329 | 1.0826 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 58.387 | 56.723 | 1.0293 | 49.121 | 48.257 | 1.0179 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 59.127 | 57.448 | 1.0292 | 49.787 | 48.910 | 1.0179 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 199.03 | 190.31 | 1.0458 | 420.10 | 373.86 | 1.1237 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 302.69 | 294.06 | 1.0293 | 600.53 | 553.11 | 1.0857 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 339.99 | 410.39 | 0.8285 | 754.57 | 956.57 | 0.7888 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 416.88 | 497.15 | 0.8385 | 906.13 | 1132.23 | 0.8003 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.90 | 70.36 | 0.9935 | 131.47 | 129.77 | 1.0131 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.92 | 203.28 | 0.9982 | 346.91 | 345.85 | 1.0031 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 69.13 | 80.67 | 0.8570 | 147.25 | 172.63 | 0.8530 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 133.31 | 147.75 | 0.9022 | 270.68 | 305.35 | 0.8864 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.659 | 26.081 | 1.0221 | 22.147 | 21.559 | 1.0273 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.321 | 50.764 | 1.0110 | 41.653 | 41.078 | 1.0140 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 31.047 | 30.647 | 1.0131 | 26.943 | 26.490 | 1.0171 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 7.119 | 6.656 | 1.0695 | 8.107 | 7.602 | 1.0664 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.244 | 56.270 | 0.9818 | 47.197 | 47.616 | 0.9912 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.001 | 57.000 | 0.9825 | 47.889 | 48.262 | 0.9923 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 186.47 | 185.08 | 1.0075 | 388.08 | 360.81 | 1.0756 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 289.69 | 289.39 | 1.0010 | 567.55 | 542.29 | 1.0466 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 310.34 | 384.23 | 0.8077 | 686.49 | 895.85 | 0.7663 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 387.02 | 470.53 | 0.8225 | 838.37 | 1071.27 | 0.7826 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.04 | 70.58 | 0.9923 | 132.20 | 130.63 | 1.0120 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.93 | 203.27 | 0.9983 | 347.11 | 346.06 | 1.0030 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 70.14 | 80.13 | 0.8753 | 149.82 | 174.60 | 0.8581 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 134.91 | 149.33 | 0.9034 | 273.08 | 307.77 | 0.8873 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 28.744 | 28.536 | 1.0073 | 23.678 | 23.444 | 1.0100 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.399 | 53.231 | 1.0032 | 43.180 | 42.971 | 1.0049 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 26.505 | 27.870 | 0.9510 | 23.021 | 24.181 | 0.9520 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 2.574 | 3.898 | 0.6602 | 4.184 | 5.305 | 0.7888 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 53.758 | 56.406 | 0.9531 | 45.652 | 47.625 | 0.9586 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 54.492 | 57.129 | 0.9538 | 46.327 | 48.275 | 0.9596 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.93 | 193.21 | 0.9934 | 417.62 | 404.11 | 1.0334 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.25 | 297.61 | 0.9954 | 600.47 | 585.43 | 1.0257 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 439.23 | 481.70 | 0.9118 | 1042.09 | 1129.61 | 0.9225 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 526.03 | 567.60 | 0.9268 | 1217.52 | 1304.15 | 0.9336 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.75 | 71.55 | 0.9888 | 134.17 | 132.64 | 1.0115 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.77 | 204.80 | 0.9950 | 349.95 | 349.83 | 1.0003 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.28 | 85.93 | 0.9808 | 176.07 | 180.06 | 0.9779 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.92 | 145.19 | 0.9913 | 295.20 | 298.45 | 0.9891 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.132 | 12.013 | 0.9266 | 9.251 | 10.066 | 0.9190 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 35.788 | 36.719 | 0.9747 | 28.747 | 29.587 | 0.9716 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.902 | 16.814 | 0.9458 | 13.662 | 14.472 | 0.9440 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.141 | -7.210 | 1.1291 | -5.265 | -4.446 | 1.1841 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 24.470 | 27.912 | 0.8767 | 20.968 | 23.524 | 0.8913 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 25.222 | 28.602 | 0.8818 | 21.628 | 24.122 | 0.8966 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 478.54 | 581.92 | 0.8223 | 1053.77 | 1325.12 | 0.7952 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 580.99 | 685.03 | 0.8481 | 1229.86 | 1503.39 | 0.8181 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 414.60 | 398.51 | 1.0404 | 971.77 | 922.09 | 1.0539 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 486.18 | 468.55 | 1.0376 | 1113.99 | 1062.23 | 1.0487 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 67.65 | 71.55 | 0.9456 | 125.01 | 132.48 | 0.9436 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.20 | 203.41 | 0.9941 | 343.13 | 345.67 | 0.9926 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.10 | 67.14 | 0.9548 | 132.52 | 147.30 | 0.8997 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 118.93 | 128.46 | 0.9258 | 240.84 | 263.74 | 0.9132 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 49.017 | 47.816 | 1.0251 | 40.638 | 40.072 | 1.0141 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 73.601 | 72.429 | 1.0162 | 60.064 | 59.518 | 1.0092 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 9.686 | 9.082 | 1.0665 | 8.458 | 8.286 | 1.0208 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -14.258 | -14.814 | 0.9625 | -10.404 | -10.547 | 0.9864 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 58.346 | 56.811 | 1.0270 | 49.085 | 48.280 | 1.0167 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 59.004 | 57.530 | 1.0256 | 49.660 | 48.898 | 1.0156 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.92 | 191.22 | 1.0037 | 429.53 | 392.33 | 1.0948 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.27 | 295.74 | 1.0018 | 612.37 | 573.72 | 1.0674 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 474.74 | 463.16 | 1.0250 | 1101.82 | 1087.85 | 1.0128 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 561.54 | 549.05 | 1.0227 | 1277.19 | 1262.35 | 1.0118 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.75 | 71.68 | 0.9870 | 134.16 | 132.72 | 1.0108 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.77 | 205.08 | 0.9936 | 349.95 | 350.01 | 0.9998 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.28 | 85.93 | 0.9808 | 176.07 | 180.06 | 0.9778 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.92 | 145.19 | 0.9912 | 295.19 | 298.46 | 0.9890 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.907 | 12.506 | 0.9521 | 9.885 | 10.136 | 0.9752 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 36.574 | 37.200 | 0.9832 | 29.380 | 29.652 | 0.9908 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 16.823 | 15.019 | 1.1201 | 14.455 | 12.999 | 1.1120 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -7.220 | -9.008 | 0.8015 | -4.473 | -5.921 | 0.7553 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.884 | 26.928 | 1.0355 | 23.320 | 22.758 | 1.0247 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 28.516 | 27.624 | 1.0323 | 23.895 | 23.360 | 1.0229 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 470.10 | 554.28 | 0.8481 | 1057.42 | 1254.11 | 0.8432 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 572.09 | 657.40 | 0.8702 | 1232.43 | 1432.39 | 0.8604 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 395.67 | 414.27 | 0.9551 | 937.41 | 954.48 | 0.9821 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 466.21 | 485.42 | 0.9604 | 1078.29 | 1096.26 | 0.9836 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 69.86 | 71.56 | 0.9762 | 131.38 | 132.42 | 0.9922 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.11 | 203.56 | 0.9929 | 344.32 | 345.69 | 0.9961 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.89 | 66.60 | 0.9894 | 145.41 | 145.19 | 1.0015 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 128.08 | 127.26 | 1.0065 | 263.69 | 260.71 | 1.0114 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 47.353 | 47.073 | 1.0059 | 39.756 | 39.371 | 1.0098 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 71.956 | 71.688 | 1.0037 | 59.199 | 58.822 | 1.0064 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.350 | 9.813 | 1.0547 | 9.322 | 8.738 | 1.0668 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.571 | -14.069 | 0.9646 | -9.529 | -10.082 | 0.9451 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.148 | 56.287 | 0.9798 | 47.146 | 47.595 | 0.9906 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.839 | 56.973 | 0.9801 | 47.744 | 48.190 | 0.9908 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 189.16 | 191.46 | 0.9880 | 414.30 | 389.47 | 1.0638 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 293.64 | 295.82 | 0.9926 | 597.18 | 570.82 | 1.0462 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 453.52 | 451.49 | 1.0045 | 1054.79 | 1077.89 | 0.9786 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 540.29 | 537.40 | 1.0054 | 1230.09 | 1252.51 | 0.9821 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.85 | 71.55 | 0.9902 | 134.23 | 132.65 | 1.0119 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 204.03 | 204.81 | 0.9962 | 350.10 | 349.84 | 1.0007 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.28 | 85.93 | 0.9808 | 176.07 | 180.07 | 0.9777 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.92 | 145.19 | 0.9913 | 295.19 | 298.46 | 0.9890 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.985 | 15.205 | 0.9856 | 12.151 | 12.530 | 0.9698 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.670 | 39.900 | 0.9942 | 31.641 | 32.053 | 0.9871 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.298 | 12.891 | 0.9540 | 10.701 | 11.410 | 0.9379 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.749 | -11.131 | 1.0555 | -8.229 | -7.507 | 1.0961 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.283 | 26.968 | 1.0117 | 22.830 | 23.068 | 0.9897 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.921 | 27.699 | 1.0080 | 23.404 | 23.690 | 0.9879 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 444.34 | 528.49 | 0.8408 | 997.52 | 1197.26 | 0.8332 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 546.81 | 630.65 | 0.8671 | 1173.61 | 1372.23 | 0.8553 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 405.74 | 411.53 | 0.9859 | 949.85 | 943.33 | 1.0069 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 477.30 | 482.67 | 0.9889 | 1092.04 | 1085.10 | 1.0064 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 70.00 | 69.77 | 1.0034 | 131.45 | 127.91 | 1.0277 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.19 | 203.62 | 0.9930 | 344.40 | 345.14 | 0.9978 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.43 | 65.41 | 1.0002 | 143.54 | 135.25 | 1.0613 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 126.86 | 120.07 | 1.0565 | 260.54 | 243.26 | 1.0710 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 42.780 | 44.287 | 0.9660 | 35.816 | 37.052 | 0.9666 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 67.369 | 68.895 | 0.9779 | 55.248 | 56.495 | 0.9779 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.380 | 12.144 | 1.0194 | 10.823 | 10.546 | 1.0262 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.567 | -11.787 | 0.9813 | -8.043 | -8.311 | 0.9678 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 53.616 | 56.431 | 0.9501 | 45.573 | 47.598 | 0.9575 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.278 | 57.108 | 0.9504 | 46.153 | 48.184 | 0.9579 |
| leakage A=0 B=0 CIN=0 (pW) | 32.594 | 32.363 | 1.0071 | 36.708 | 36.622 | 1.0023 |
| leakage A=0 B=0 CIN=1 (pW) | 38.191 | 37.773 | 1.0111 | 38.738 | 34.701 | 1.1163 |
| leakage A=0 B=1 CIN=0 (pW) | 40.264 | 35.610 | 1.1307 | 39.561 | 35.107 | 1.1269 |
| leakage A=0 B=1 CIN=1 (pW) | 24.571 | 40.040 | 0.6137 | 25.773 | 35.988 | 0.7162 |
| leakage A=1 B=0 CIN=0 (pW) | 30.473 | 35.236 | 0.8648 | 26.356 | 34.686 | 0.7598 |
| leakage A=1 B=0 CIN=1 (pW) | 37.667 | 35.609 | 1.0578 | 39.701 | 35.090 | 1.1314 |
| leakage A=1 B=1 CIN=0 (pW) | 35.310 | 33.089 | 1.0671 | 38.953 | 33.705 | 1.1557 |
| leakage A=1 B=1 CIN=1 (pW) | 37.273 | 43.253 | 0.8618 | 34.047 | 34.727 | 0.9804 |

Largest |ours / kit - 1|: tt: delays and transitions 20.6 %, cycle energy 12.3 %, input cap 8.8 %, leakage 38.6 %; ss: delays and transitions 26.6 %, cycle energy 10.9 %, input cap 11.7 %, leakage 28.4 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
