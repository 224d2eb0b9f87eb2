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
| cdl = carry p 0.55, n 0.36 (chosen) | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.5 | 581 | 1102 | 1277 | 320.4 | 410.6 | 719.6 | 886.5 | 29.19 | 29.56 | 24.56 | 24.89 | 22.78 | 23.13 | 19.3 | 19.62 | 34.54 | 34.98 | 40.26 | 39.7 | 6.926 | 7.137 | 4.869 | 6.999 | 7.484 | 5.145 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.4 | 670.1 | 1285 | 1460 | 348.5 | 440.3 | 780.5 | 950.9 | 29.57 | 29.89 | 24.76 | 25.07 | 23.05 | 23.39 | 19.52 | 19.82 | 36.62 | 35.03 | 43.25 | 39.85 | 6.884 | 7.135 | 4.92 | 6.933 | 7.459 | 5.192 | fails: mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.6 | 661.2 | 1256 | 1431 | 345.8 | 437.5 | 781.8 | 952.2 | 29.25 | 29.58 | 24.51 | 24.81 | 22.88 | 23.22 | 19.36 | 19.66 | 36.66 | 35.07 | 43.25 | 39.85 | 6.756 | 7.004 | 4.853 | 6.788 | 7.314 | 5.118 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 560.1 | 662.6 | 1306 | 1482 | 343 | 434.6 | 776.8 | 946.6 | 29.13 | 29.45 | 24.4 | 24.71 | 22.72 | 23.06 | 19.2 | 19.51 | 36.69 | 35.07 | 43.25 | 39.81 | 6.789 | 7.008 | 4.81 | 6.823 | 7.319 | 5.068 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 491.2 | 593.7 | 1141 | 1318 | 327.6 | 418.1 | 720.3 | 887.6 | 29.97 | 30.34 | 25.19 | 25.52 | 23.29 | 23.64 | 19.78 | 20.09 | 34.43 | 34.9 | 40.15 | 39.74 | 7.151 | 7.398 | 5.046 | 7.254 | 7.772 | 5.343 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 582 | 684.9 | 1319 | 1495 | 335.8 | 425.9 | 743.5 | 910.2 | 30.48 | 30.81 | 25.67 | 25.97 | 23.7 | 24.05 | 20.14 | 20.45 | 34.85 | 34.96 | 40.52 | 39.85 | 7.087 | 7.406 | 5.153 | 7.183 | 7.778 | 5.473 | fails: worst delay @ 0.005 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.4 | 675.6 | 1249 | 1454 | 348.5 | 456 | 766.6 | 960.9 | 27.98 | 28.29 | 23.45 | 23.72 | 21.73 | 22.05 | 18.4 | 18.67 | 35.73 | 34.02 | 43.16 | 38.85 | 6.909 | 7.142 | 4.921 | 6.959 | 7.469 | 5.194 | fails: mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), worst leakage ss (pW), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.5 | 588 | 1102 | 1277 | 322.5 | 412.7 | 716.6 | 883.3 | 29.49 | 29.86 | 24.81 | 25.14 | 22.96 | 23.31 | 19.46 | 19.78 | 34.5 | 34.94 | 40.15 | 39.7 | 7.055 | 7.271 | 4.936 | 7.144 | 7.631 | 5.218 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 491 | 593.8 | 1087 | 1264 | 307.9 | 396.4 | 683.6 | 846.9 | 30.13 | 30.47 | 25.44 | 25.76 | 23.42 | 23.78 | 19.92 | 20.24 | 32.77 | 34.91 | 37.67 | 39.7 | 7.129 | 7.403 | 5.102 | 7.249 | 7.798 | 5.426 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 551.4 | 653.9 | 1276 | 1452 | 340.3 | 431.8 | 777.9 | 947.8 | 28.84 | 29.16 | 24.17 | 24.47 | 22.54 | 22.88 | 19.04 | 19.35 | 36.73 | 35.11 | 43.25 | 39.81 | 6.66 | 6.874 | 4.743 | 6.679 | 7.172 | 4.994 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 489.2 | 586.7 | 1141 | 1318 | 325.5 | 415.9 | 723.5 | 890.9 | 29.65 | 30.02 | 24.91 | 25.24 | 23.12 | 23.47 | 19.62 | 19.93 | 34.47 | 34.93 | 40.26 | 39.74 | 7.022 | 7.267 | 4.979 | 7.109 | 7.627 | 5.269 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 566 | 668.9 | 1311 | 1487 | 328.4 | 418.2 | 743.6 | 909.9 | 29.83 | 30.16 | 25.09 | 25.38 | 23.19 | 23.54 | 19.66 | 19.98 | 34.96 | 35.04 | 40.52 | 39.81 | 6.863 | 7.145 | 4.976 | 6.929 | 7.49 | 5.275 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 574.8 | 677.7 | 1341 | 1517 | 331.1 | 421 | 742.4 | 908.7 | 30.12 | 30.45 | 25.33 | 25.62 | 23.37 | 23.72 | 19.82 | 20.13 | 34.92 | 35 | 40.52 | 39.81 | 6.992 | 7.278 | 5.043 | 7.074 | 7.637 | 5.349 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |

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
| worst delay @ 0.005 pF (ps) | tt | 478.55 | 581.92 | 0.8224 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 581.00 | 685.03 | 0.8481 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1101.62 | 1325.12 | 0.8313 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1276.99 | 1503.39 | 0.8494 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 320.38 | 348.36 | 0.9197 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 410.56 | 439.95 | 0.9332 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 719.62 | 783.46 | 0.9185 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 886.47 | 953.43 | 0.9298 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 29.194 | 28.405 | 1.0278 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | tt | 29.564 | 28.765 | 1.0278 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.005 pF (fJ) | ss | 24.561 | 24.140 | 1.0174 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | ss | 24.894 | 24.455 | 1.0179 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.781 | 23.150 | 0.9841 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 23.133 | 23.516 | 0.9837 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 19.304 | 19.623 | 0.9838 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.618 | 19.942 | 0.9838 | ratio <= 1 | met |
| mean leakage (pW) | tt | 34.543 | 36.622 | 0.9432 | ratio <= 1 | met |
| mean leakage (pW) | ss | 34.979 | 35.078 | 0.9972 | ratio <= 1 | met |
| worst leakage (pW) | tt | 40.264 | 43.253 | 0.9309 | ratio <= 1 | met |
| worst leakage (pW) | ss | 39.701 | 36.622 | 1.0841 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 6.9264 | 7.5918 | 0.9124 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 7.1372 | 6.5631 | 1.0875 | ratio <= 1.1 | met |
| input cap CIN (fF) | tt | 4.8687 | 4.9547 | 0.9826 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 6.9993 | 7.9254 | 0.8832 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.4842 | 6.8627 | 1.0906 | ratio <= 1.1 | met |
| input cap CIN (fF) | ss | 5.1449 | 5.2357 | 0.9826 | ratio <= 1.1 | met |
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
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 195.34 | 196.62 | 0.9935 | 412.13 | 393.37 | 1.0477 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 298.98 | 300.14 | 0.9961 | 592.45 | 572.04 | 1.0357 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 346.92 | 437.05 | 0.7938 | 752.34 | 1025.56 | 0.7336 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 423.63 | 523.81 | 0.8088 | 903.79 | 1201.24 | 0.7524 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.84 | 68.86 | 0.9996 | 128.82 | 126.19 | 1.0208 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.92 | 203.27 | 0.9983 | 346.18 | 345.11 | 1.0031 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 67.19 | 80.67 | 0.8328 | 136.16 | 167.73 | 0.8118 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 125.77 | 142.03 | 0.8855 | 251.95 | 290.13 | 0.8684 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.052 | 25.419 | 1.0249 | 21.313 | 21.144 | 1.0080 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 50.723 | 50.128 | 1.0119 | 40.817 | 40.681 | 1.0033 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 32.751 | 31.397 | 1.0431 | 27.848 | 27.198 | 1.0239 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 8.833 | 7.438 | 1.1877 | 9.017 | 8.329 | 1.0826 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 58.388 | 56.723 | 1.0294 | 49.121 | 48.257 | 1.0179 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 59.128 | 57.448 | 1.0292 | 49.787 | 48.910 | 1.0179 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 199.03 | 190.31 | 1.0458 | 420.10 | 373.86 | 1.1237 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 302.69 | 294.06 | 1.0293 | 600.51 | 553.11 | 1.0857 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 339.99 | 410.39 | 0.8284 | 754.52 | 956.57 | 0.7888 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 416.87 | 497.15 | 0.8385 | 906.07 | 1132.23 | 0.8003 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.90 | 70.36 | 0.9935 | 131.47 | 129.77 | 1.0131 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.92 | 203.28 | 0.9982 | 346.91 | 345.85 | 1.0031 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 69.13 | 80.67 | 0.8570 | 147.25 | 172.63 | 0.8530 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 133.31 | 147.75 | 0.9022 | 270.68 | 305.35 | 0.8864 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.661 | 26.081 | 1.0222 | 22.152 | 21.559 | 1.0275 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.323 | 50.764 | 1.0110 | 41.658 | 41.078 | 1.0141 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 31.046 | 30.647 | 1.0130 | 26.938 | 26.490 | 1.0169 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 7.118 | 6.656 | 1.0693 | 8.102 | 7.602 | 1.0658 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.246 | 56.270 | 0.9818 | 47.197 | 47.616 | 0.9912 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 56.002 | 57.000 | 0.9825 | 47.889 | 48.262 | 0.9923 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 186.47 | 185.08 | 1.0075 | 388.06 | 360.81 | 1.0755 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 289.69 | 289.39 | 1.0010 | 567.53 | 542.29 | 1.0465 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 310.33 | 384.23 | 0.8077 | 686.45 | 895.85 | 0.7663 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 387.02 | 470.53 | 0.8225 | 838.33 | 1071.27 | 0.7826 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 70.04 | 70.58 | 0.9923 | 132.20 | 130.64 | 1.0120 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.93 | 203.27 | 0.9983 | 347.10 | 346.07 | 1.0030 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 70.14 | 80.13 | 0.8753 | 149.81 | 174.59 | 0.8581 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 134.91 | 149.33 | 0.9034 | 273.08 | 307.77 | 0.8873 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 28.743 | 28.536 | 1.0073 | 23.677 | 23.444 | 1.0099 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.399 | 53.231 | 1.0032 | 43.179 | 42.971 | 1.0048 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 26.506 | 27.870 | 0.9510 | 23.020 | 24.181 | 0.9520 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 2.574 | 3.899 | 0.6603 | 4.184 | 5.305 | 0.7887 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 53.758 | 56.406 | 0.9531 | 45.651 | 47.625 | 0.9585 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 54.492 | 57.129 | 0.9538 | 46.326 | 48.276 | 0.9596 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.94 | 193.21 | 0.9934 | 417.63 | 404.11 | 1.0335 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.25 | 297.61 | 0.9954 | 600.49 | 585.43 | 1.0257 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 439.20 | 481.70 | 0.9118 | 1042.01 | 1129.61 | 0.9224 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 525.99 | 567.60 | 0.9267 | 1217.44 | 1304.15 | 0.9335 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.75 | 71.55 | 0.9888 | 134.16 | 132.64 | 1.0115 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.77 | 204.80 | 0.9950 | 349.95 | 349.83 | 1.0003 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.28 | 85.93 | 0.9808 | 176.07 | 180.06 | 0.9778 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.92 | 145.19 | 0.9912 | 295.19 | 298.45 | 0.9891 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.131 | 12.013 | 0.9266 | 9.251 | 10.066 | 0.9190 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 35.788 | 36.719 | 0.9746 | 28.747 | 29.587 | 0.9716 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.900 | 16.814 | 0.9456 | 13.660 | 14.472 | 0.9439 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.143 | -7.210 | 1.1294 | -5.266 | -4.446 | 1.1846 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 24.468 | 27.912 | 0.8766 | 20.966 | 23.524 | 0.8912 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 25.223 | 28.602 | 0.8818 | 21.628 | 24.122 | 0.8966 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 478.55 | 581.92 | 0.8224 | 1053.76 | 1325.12 | 0.7952 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 581.00 | 685.03 | 0.8481 | 1229.84 | 1503.39 | 0.8180 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 414.60 | 398.51 | 1.0404 | 971.76 | 922.09 | 1.0539 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 486.18 | 468.55 | 1.0376 | 1113.99 | 1062.23 | 1.0487 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 67.65 | 71.54 | 0.9456 | 125.01 | 132.47 | 0.9437 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.20 | 203.41 | 0.9941 | 343.13 | 345.67 | 0.9926 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.10 | 67.13 | 0.9548 | 132.52 | 147.30 | 0.8997 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 118.93 | 128.46 | 0.9258 | 240.84 | 263.74 | 0.9132 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 49.019 | 47.816 | 1.0251 | 40.637 | 40.072 | 1.0141 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 73.602 | 72.429 | 1.0162 | 60.064 | 59.518 | 1.0092 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 9.685 | 9.082 | 1.0665 | 8.459 | 8.286 | 1.0209 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -14.259 | -14.814 | 0.9625 | -10.404 | -10.547 | 0.9864 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 58.348 | 56.810 | 1.0271 | 49.086 | 48.280 | 1.0167 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 59.005 | 57.530 | 1.0256 | 49.660 | 48.898 | 1.0156 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 191.91 | 191.22 | 1.0037 | 429.51 | 392.33 | 1.0948 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 296.26 | 295.74 | 1.0018 | 612.34 | 573.72 | 1.0673 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 474.69 | 463.16 | 1.0249 | 1101.62 | 1087.85 | 1.0127 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 561.48 | 549.05 | 1.0226 | 1276.99 | 1262.35 | 1.0116 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.75 | 71.68 | 0.9870 | 134.16 | 132.72 | 1.0108 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.77 | 205.08 | 0.9936 | 349.95 | 350.01 | 0.9998 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.27 | 85.93 | 0.9807 | 176.06 | 180.06 | 0.9778 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.91 | 145.19 | 0.9912 | 295.18 | 298.46 | 0.9890 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.907 | 12.506 | 0.9521 | 9.887 | 10.136 | 0.9754 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 36.573 | 37.200 | 0.9832 | 29.382 | 29.652 | 0.9909 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 16.819 | 15.019 | 1.1198 | 14.447 | 12.999 | 1.1114 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -7.224 | -9.008 | 0.8020 | -4.480 | -5.921 | 0.7566 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.881 | 26.928 | 1.0354 | 23.317 | 22.758 | 1.0245 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 28.513 | 27.624 | 1.0322 | 23.891 | 23.360 | 1.0227 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 470.10 | 554.28 | 0.8481 | 1057.37 | 1254.11 | 0.8431 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 572.08 | 657.40 | 0.8702 | 1232.39 | 1432.39 | 0.8604 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 395.70 | 414.27 | 0.9552 | 937.45 | 954.48 | 0.9822 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 466.24 | 485.42 | 0.9605 | 1078.33 | 1096.26 | 0.9836 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 69.87 | 71.56 | 0.9764 | 131.38 | 132.42 | 0.9922 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.11 | 203.55 | 0.9929 | 344.32 | 345.69 | 0.9961 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.89 | 66.60 | 0.9895 | 145.42 | 145.19 | 1.0015 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 128.08 | 127.25 | 1.0065 | 263.68 | 260.71 | 1.0114 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 47.352 | 47.073 | 1.0059 | 39.751 | 39.371 | 1.0096 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 71.955 | 71.688 | 1.0037 | 59.195 | 58.822 | 1.0063 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.352 | 9.813 | 1.0549 | 9.327 | 8.738 | 1.0674 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.569 | -14.069 | 0.9645 | -9.524 | -10.082 | 0.9446 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.151 | 56.287 | 0.9798 | 47.146 | 47.595 | 0.9906 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.841 | 56.973 | 0.9801 | 47.745 | 48.190 | 0.9908 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 189.16 | 191.46 | 0.9880 | 414.30 | 389.47 | 1.0638 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 293.63 | 295.82 | 0.9926 | 597.18 | 570.82 | 1.0462 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 453.49 | 451.49 | 1.0044 | 1054.73 | 1077.89 | 0.9785 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 540.26 | 537.40 | 1.0053 | 1230.03 | 1252.51 | 0.9821 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.85 | 71.55 | 0.9902 | 134.23 | 132.65 | 1.0119 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 204.03 | 204.81 | 0.9962 | 350.10 | 349.84 | 1.0007 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 84.27 | 85.93 | 0.9807 | 176.06 | 180.07 | 0.9777 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 143.92 | 145.19 | 0.9913 | 295.19 | 298.46 | 0.9890 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.993 | 15.205 | 0.9861 | 12.149 | 12.530 | 0.9697 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.677 | 39.900 | 0.9944 | 31.639 | 32.053 | 0.9871 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.296 | 12.891 | 0.9539 | 10.700 | 11.410 | 0.9378 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.751 | -11.131 | 1.0557 | -8.229 | -7.507 | 1.0962 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 27.289 | 26.968 | 1.0119 | 22.835 | 23.068 | 0.9899 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.927 | 27.698 | 1.0082 | 23.409 | 23.690 | 0.9882 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 444.34 | 528.49 | 0.8408 | 997.48 | 1197.26 | 0.8331 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 546.81 | 630.65 | 0.8671 | 1173.57 | 1372.23 | 0.8552 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 405.74 | 411.53 | 0.9859 | 949.83 | 943.33 | 1.0069 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 477.30 | 482.67 | 0.9889 | 1092.02 | 1085.10 | 1.0064 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 70.00 | 69.77 | 1.0034 | 131.45 | 127.91 | 1.0277 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.19 | 203.62 | 0.9930 | 344.40 | 345.14 | 0.9978 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.43 | 65.41 | 1.0002 | 143.54 | 135.25 | 1.0613 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 126.86 | 120.07 | 1.0565 | 260.54 | 243.26 | 1.0710 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 42.780 | 44.287 | 0.9660 | 35.815 | 37.052 | 0.9666 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 67.370 | 68.895 | 0.9779 | 55.248 | 56.495 | 0.9779 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.379 | 12.144 | 1.0193 | 10.822 | 10.546 | 1.0261 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.568 | -11.787 | 0.9814 | -8.044 | -8.311 | 0.9679 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 53.615 | 56.431 | 0.9501 | 45.572 | 47.599 | 0.9574 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.278 | 57.108 | 0.9504 | 46.152 | 48.184 | 0.9578 |
| leakage A=0 B=0 CIN=0 (pW) | 32.594 | 32.363 | 1.0071 | 36.708 | 36.622 | 1.0023 |
| leakage A=0 B=0 CIN=1 (pW) | 38.191 | 37.773 | 1.0111 | 38.738 | 34.701 | 1.1163 |
| leakage A=0 B=1 CIN=0 (pW) | 40.264 | 35.610 | 1.1307 | 39.561 | 35.107 | 1.1269 |
| leakage A=0 B=1 CIN=1 (pW) | 24.571 | 40.040 | 0.6137 | 25.773 | 35.988 | 0.7162 |
| leakage A=1 B=0 CIN=0 (pW) | 30.473 | 35.236 | 0.8648 | 26.356 | 34.686 | 0.7598 |
| leakage A=1 B=0 CIN=1 (pW) | 37.667 | 35.609 | 1.0578 | 39.701 | 35.090 | 1.1314 |
| leakage A=1 B=1 CIN=0 (pW) | 35.310 | 33.089 | 1.0671 | 38.953 | 33.705 | 1.1557 |
| leakage A=1 B=1 CIN=1 (pW) | 37.273 | 43.253 | 0.8618 | 34.047 | 34.727 | 0.9804 |

Largest |ours / kit - 1|: tt: delays and transitions 20.6 %, cycle energy 12.3 %, input cap 8.8 %, leakage 38.6 %; ss: delays and transitions 26.6 %, cycle energy 10.9 %, input cap 11.7 %, leakage 28.4 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
<!-- inputs 7b0318a40f16e385 -->
