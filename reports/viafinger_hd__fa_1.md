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
| worst delay @ 0.005 pF (ps) | tt | 468.02 | 581.92 | 0.8043 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 570.60 | 685.03 | 0.8329 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 1061.30 | 1325.11 | 0.8009 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 1232.45 | 1503.39 | 0.8198 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 314.77 | 348.36 | 0.9036 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 404.31 | 439.95 | 0.9190 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 704.51 | 783.46 | 0.8992 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 869.86 | 953.43 | 0.9123 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 27.550 | 28.405 | 0.9699 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 27.951 | 28.765 | 0.9717 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 23.468 | 24.140 | 0.9722 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 23.830 | 24.455 | 0.9744 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 22.305 | 23.150 | 0.9635 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 22.678 | 23.516 | 0.9644 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 18.817 | 19.623 | 0.9590 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 19.142 | 19.942 | 0.9599 | ratio <= 1 | met |
| mean leakage (pW) | tt | 34.543 | 36.622 | 0.9432 | ratio <= 1 | met |
| mean leakage (pW) | ss | 34.979 | 35.078 | 0.9972 | ratio <= 1 | met |
| worst leakage (pW) | tt | 37.931 | 43.253 | 0.8770 | ratio <= 1 | met |
| worst leakage (pW) | ss | 36.708 | 36.622 | 1.0023 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 6.8925 | 7.5918 | 0.9079 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 7.0619 | 6.5630 | 1.0760 | ratio <= 1.1 | met |
| input cap CIN (fF) | tt | 4.8679 | 4.9547 | 0.9825 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 7.2207 | 7.9254 | 0.9111 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 7.2965 | 6.8626 | 1.0632 | ratio <= 1.1 | met |
| input cap CIN (fF) | ss | 5.0674 | 5.2359 | 0.9678 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1600 | 0.1600 | 1.0000 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1599 | 0.1598 | 1.0006 | ratio >= 0.95 | met |

Aims not met: 1, each a row of UNMET.md (`viafinger_hd__fa_1/worst_leakage/ss`).

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 16 | 16 | 1.0000 | 16 | 16 | 1.0000 |
| nfet W total (um) | 5.62 | 6.34 | 0.8864 | 5.62 | 6.34 | 0.8864 |
| pfet W total (um) | 7.69 | 7.04 | 1.0923 | 7.69 | 7.04 | 1.0923 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 190.32 | 196.62 | 0.9680 | 401.43 | 393.37 | 1.0205 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 293.73 | 300.14 | 0.9787 | 580.99 | 572.04 | 1.0156 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 339.30 | 437.05 | 0.7763 | 740.58 | 1025.56 | 0.7221 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 416.10 | 523.81 | 0.7944 | 892.40 | 1201.24 | 0.7429 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 68.57 | 68.87 | 0.9956 | 127.46 | 126.19 | 1.0101 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.92 | 203.27 | 0.9983 | 345.32 | 345.11 | 1.0006 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 67.89 | 80.68 | 0.8415 | 136.77 | 167.72 | 0.8154 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 125.78 | 142.03 | 0.8856 | 251.27 | 290.13 | 0.8661 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 25.263 | 25.418 | 0.9939 | 21.051 | 21.144 | 0.9956 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 49.949 | 50.127 | 0.9964 | 40.555 | 40.681 | 0.9969 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 28.891 | 31.397 | 0.9202 | 24.617 | 27.199 | 0.9051 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 4.963 | 7.438 | 0.6673 | 5.777 | 8.329 | 0.6936 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.154 | 56.722 | 0.9547 | 45.615 | 48.256 | 0.9453 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 54.912 | 57.447 | 0.9559 | 46.286 | 48.910 | 0.9463 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 198.47 | 190.31 | 1.0428 | 418.38 | 373.86 | 1.1191 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 302.11 | 294.06 | 1.0274 | 598.32 | 553.11 | 1.0817 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 344.29 | 410.39 | 0.8389 | 767.01 | 956.57 | 0.8018 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 421.15 | 497.15 | 0.8471 | 918.97 | 1132.22 | 0.8116 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.75 | 70.36 | 0.9913 | 130.71 | 129.78 | 1.0072 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.93 | 203.28 | 0.9983 | 346.02 | 345.85 | 1.0005 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 68.40 | 80.67 | 0.8480 | 144.89 | 172.63 | 0.8393 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 132.51 | 147.75 | 0.8968 | 268.00 | 305.35 | 0.8777 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 26.965 | 26.082 | 1.0339 | 22.380 | 21.559 | 1.0381 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 51.646 | 50.764 | 1.0174 | 41.898 | 41.078 | 1.0200 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 29.054 | 30.647 | 0.9480 | 25.244 | 26.490 | 0.9530 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 5.140 | 6.656 | 0.7722 | 6.418 | 7.602 | 0.8442 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 55.101 | 56.270 | 0.9792 | 46.937 | 47.616 | 0.9857 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 55.903 | 57.000 | 0.9807 | 47.659 | 48.262 | 0.9875 |
| CIN->COUT positive_unate cell_rise @ 0.005 pF (ps) | 188.09 | 185.09 | 1.0163 | 387.07 | 360.81 | 1.0728 |
| CIN->COUT positive_unate cell_rise @ 0.02 pF (ps) | 291.46 | 289.39 | 1.0072 | 566.64 | 542.29 | 1.0449 |
| CIN->COUT positive_unate cell_fall @ 0.005 pF (ps) | 313.20 | 384.23 | 0.8151 | 681.14 | 895.85 | 0.7603 |
| CIN->COUT positive_unate cell_fall @ 0.02 pF (ps) | 389.51 | 470.53 | 0.8278 | 832.07 | 1071.27 | 0.7767 |
| CIN->COUT positive_unate rise_transition @ 0.005 pF (ps) | 69.89 | 70.58 | 0.9902 | 131.44 | 130.64 | 1.0061 |
| CIN->COUT positive_unate rise_transition @ 0.02 pF (ps) | 202.74 | 203.27 | 0.9974 | 346.22 | 346.06 | 1.0004 |
| CIN->COUT positive_unate fall_transition @ 0.005 pF (ps) | 69.32 | 80.13 | 0.8651 | 147.30 | 174.60 | 0.8437 |
| CIN->COUT positive_unate fall_transition @ 0.02 pF (ps) | 134.00 | 149.33 | 0.8973 | 270.29 | 307.77 | 0.8782 |
| CIN->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 28.767 | 28.535 | 1.0081 | 23.728 | 23.444 | 1.0121 |
| CIN->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 53.456 | 53.230 | 1.0043 | 43.253 | 42.971 | 1.0066 |
| CIN->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 25.421 | 27.871 | 0.9121 | 21.748 | 24.181 | 0.8994 |
| CIN->COUT positive_unate fall_energy @ 0.02 pF (fJ) | 1.528 | 3.899 | 0.3918 | 2.937 | 5.305 | 0.5537 |
| CIN->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.156 | 56.406 | 0.9601 | 45.373 | 47.625 | 0.9527 |
| CIN->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 54.939 | 57.129 | 0.9617 | 46.073 | 48.276 | 0.9544 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 186.75 | 193.21 | 0.9665 | 416.84 | 404.11 | 1.0315 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 290.92 | 297.61 | 0.9775 | 598.86 | 585.43 | 1.0229 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 458.75 | 481.70 | 0.9524 | 1061.30 | 1129.61 | 0.9395 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 543.41 | 567.60 | 0.9574 | 1232.45 | 1304.15 | 0.9450 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.33 | 71.55 | 0.9829 | 132.46 | 132.64 | 0.9986 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.79 | 204.80 | 0.9950 | 349.06 | 349.83 | 0.9978 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.04 | 85.93 | 0.9663 | 172.23 | 180.06 | 0.9565 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.90 | 145.19 | 0.9774 | 290.08 | 298.45 | 0.9720 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 11.252 | 12.013 | 0.9367 | 9.054 | 10.066 | 0.8994 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 35.952 | 36.718 | 0.9791 | 28.565 | 29.587 | 0.9655 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.305 | 16.814 | 0.9102 | 13.037 | 14.472 | 0.9009 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.603 | -7.210 | 1.1932 | -5.874 | -4.446 | 1.3212 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 26.509 | 27.913 | 0.9497 | 22.091 | 23.524 | 0.9391 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 27.195 | 28.602 | 0.9508 | 22.691 | 24.122 | 0.9407 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 463.86 | 581.92 | 0.7971 | 1026.33 | 1325.11 | 0.7745 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 566.43 | 685.03 | 0.8269 | 1203.60 | 1503.39 | 0.8006 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 379.49 | 398.51 | 0.9523 | 898.48 | 922.09 | 0.9744 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 448.58 | 468.55 | 0.9574 | 1036.45 | 1062.23 | 0.9757 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 68.96 | 71.55 | 0.9638 | 128.14 | 132.48 | 0.9672 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 201.89 | 203.40 | 0.9925 | 342.66 | 345.67 | 0.9913 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 65.26 | 67.14 | 0.9720 | 143.02 | 147.30 | 0.9710 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 126.76 | 128.46 | 0.9868 | 260.08 | 263.75 | 0.9861 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 45.194 | 47.816 | 0.9452 | 37.438 | 40.072 | 0.9343 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 69.823 | 72.429 | 0.9640 | 56.897 | 59.518 | 0.9560 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 8.949 | 9.082 | 0.9854 | 8.252 | 8.286 | 0.9959 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -14.944 | -14.813 | 1.0088 | -10.577 | -10.548 | 1.0028 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.143 | 56.811 | 0.9530 | 45.607 | 48.280 | 0.9446 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.870 | 57.530 | 0.9538 | 46.226 | 48.898 | 0.9454 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 185.96 | 191.21 | 0.9725 | 406.44 | 392.33 | 1.0359 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 290.27 | 295.74 | 0.9815 | 588.53 | 573.72 | 1.0258 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 439.91 | 463.17 | 0.9498 | 1021.46 | 1087.82 | 0.9390 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 524.56 | 549.05 | 0.9554 | 1192.58 | 1262.31 | 0.9448 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.46 | 71.67 | 0.9831 | 132.53 | 132.72 | 0.9986 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 204.07 | 205.08 | 0.9951 | 349.21 | 350.01 | 0.9977 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.03 | 85.93 | 0.9663 | 172.23 | 180.06 | 0.9565 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.90 | 145.19 | 0.9773 | 290.09 | 298.46 | 0.9720 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 12.328 | 12.507 | 0.9857 | 9.910 | 10.137 | 0.9777 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 37.010 | 37.200 | 0.9949 | 29.413 | 29.652 | 0.9919 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 15.638 | 15.019 | 1.0412 | 13.650 | 12.999 | 1.0501 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -8.378 | -9.008 | 0.9301 | -5.262 | -5.921 | 0.8887 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 25.410 | 26.928 | 0.9436 | 21.263 | 22.758 | 0.9343 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 26.101 | 27.624 | 0.9449 | 21.862 | 23.360 | 0.9359 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 468.02 | 554.28 | 0.8444 | 1051.11 | 1254.11 | 0.8381 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 570.60 | 657.40 | 0.8680 | 1228.38 | 1432.39 | 0.8576 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 403.63 | 414.27 | 0.9743 | 950.36 | 954.48 | 0.9957 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 473.73 | 485.42 | 0.9759 | 1089.65 | 1096.26 | 0.9940 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 68.96 | 71.56 | 0.9636 | 128.02 | 132.41 | 0.9668 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.32 | 203.56 | 0.9939 | 342.70 | 345.69 | 0.9914 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 64.74 | 66.60 | 0.9721 | 141.00 | 145.19 | 0.9711 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 125.51 | 127.25 | 0.9863 | 256.86 | 260.71 | 0.9853 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 45.359 | 47.073 | 0.9636 | 38.064 | 39.371 | 0.9668 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 69.988 | 71.687 | 0.9763 | 57.522 | 58.822 | 0.9779 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 10.710 | 9.813 | 1.0914 | 9.581 | 8.738 | 1.0965 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -13.180 | -14.069 | 0.9368 | -9.247 | -10.082 | 0.9172 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 55.069 | 56.287 | 0.9784 | 46.905 | 47.595 | 0.9855 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.786 | 56.972 | 0.9792 | 47.514 | 48.190 | 0.9860 |
| CIN->SUM positive_unate cell_rise @ 0.005 pF (ps) | 186.92 | 191.46 | 0.9763 | 403.93 | 389.47 | 1.0371 |
| CIN->SUM positive_unate cell_rise @ 0.02 pF (ps) | 291.06 | 295.82 | 0.9839 | 585.98 | 570.82 | 1.0266 |
| CIN->SUM positive_unate cell_fall @ 0.005 pF (ps) | 429.94 | 451.49 | 0.9523 | 1017.18 | 1077.89 | 0.9437 |
| CIN->SUM positive_unate cell_fall @ 0.02 pF (ps) | 514.61 | 537.40 | 0.9576 | 1188.43 | 1252.51 | 0.9488 |
| CIN->SUM positive_unate rise_transition @ 0.005 pF (ps) | 70.32 | 71.55 | 0.9828 | 132.47 | 132.65 | 0.9986 |
| CIN->SUM positive_unate rise_transition @ 0.02 pF (ps) | 203.80 | 204.81 | 0.9951 | 349.06 | 349.84 | 0.9978 |
| CIN->SUM positive_unate fall_transition @ 0.005 pF (ps) | 83.03 | 85.92 | 0.9664 | 172.24 | 180.07 | 0.9565 |
| CIN->SUM positive_unate fall_transition @ 0.02 pF (ps) | 141.89 | 145.19 | 0.9773 | 290.09 | 298.46 | 0.9719 |
| CIN->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.963 | 15.205 | 0.9841 | 12.301 | 12.530 | 0.9818 |
| CIN->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.645 | 39.900 | 0.9936 | 31.811 | 32.053 | 0.9924 |
| CIN->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 12.470 | 12.891 | 0.9674 | 10.770 | 11.410 | 0.9439 |
| CIN->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -11.540 | -11.131 | 1.0367 | -8.138 | -7.507 | 1.0841 |
| CIN->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 25.433 | 26.968 | 0.9431 | 21.535 | 23.068 | 0.9336 |
| CIN->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 26.160 | 27.698 | 0.9445 | 22.159 | 23.689 | 0.9354 |
| CIN->SUM negative_unate cell_rise @ 0.005 pF (ps) | 436.97 | 528.49 | 0.8268 | 967.77 | 1197.26 | 0.8083 |
| CIN->SUM negative_unate cell_rise @ 0.02 pF (ps) | 538.82 | 630.65 | 0.8544 | 1142.21 | 1372.23 | 0.8324 |
| CIN->SUM negative_unate cell_fall @ 0.005 pF (ps) | 396.16 | 411.53 | 0.9626 | 920.14 | 943.33 | 0.9754 |
| CIN->SUM negative_unate cell_fall @ 0.02 pF (ps) | 466.25 | 482.67 | 0.9660 | 1059.42 | 1085.10 | 0.9763 |
| CIN->SUM negative_unate rise_transition @ 0.005 pF (ps) | 67.91 | 69.78 | 0.9733 | 125.07 | 127.91 | 0.9778 |
| CIN->SUM negative_unate rise_transition @ 0.02 pF (ps) | 202.38 | 203.61 | 0.9939 | 342.87 | 345.14 | 0.9934 |
| CIN->SUM negative_unate fall_transition @ 0.005 pF (ps) | 63.20 | 65.41 | 0.9662 | 129.79 | 135.25 | 0.9596 |
| CIN->SUM negative_unate fall_transition @ 0.02 pF (ps) | 117.56 | 120.07 | 0.9791 | 237.36 | 243.26 | 0.9757 |
| CIN->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 41.678 | 44.287 | 0.9411 | 34.504 | 37.052 | 0.9312 |
| CIN->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 66.292 | 68.895 | 0.9622 | 53.925 | 56.495 | 0.9545 |
| CIN->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 12.399 | 12.144 | 1.0209 | 10.857 | 10.546 | 1.0295 |
| CIN->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -11.532 | -11.787 | 0.9783 | -8.002 | -8.311 | 0.9627 |
| CIN->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.076 | 56.431 | 0.9583 | 45.301 | 47.598 | 0.9517 |
| CIN->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.761 | 57.108 | 0.9589 | 45.887 | 48.183 | 0.9523 |
| leakage A=0 B=0 CIN=0 (pW) | 32.594 | 32.363 | 1.0071 | 36.708 | 36.622 | 1.0023 |
| leakage A=0 B=0 CIN=1 (pW) | 37.931 | 37.773 | 1.0042 | 34.652 | 34.701 | 0.9986 |
| leakage A=0 B=1 CIN=0 (pW) | 35.723 | 35.610 | 1.0032 | 35.060 | 35.107 | 0.9987 |
| leakage A=0 B=1 CIN=1 (pW) | 34.338 | 40.040 | 0.8576 | 35.367 | 35.988 | 0.9828 |
| leakage A=1 B=0 CIN=0 (pW) | 35.274 | 35.236 | 1.0011 | 34.941 | 34.686 | 1.0074 |
| leakage A=1 B=0 CIN=1 (pW) | 32.890 | 35.609 | 0.9236 | 34.950 | 35.090 | 0.9960 |
| leakage A=1 B=1 CIN=0 (pW) | 30.321 | 33.089 | 0.9164 | 34.109 | 33.705 | 1.0120 |
| leakage A=1 B=1 CIN=1 (pW) | 37.273 | 43.253 | 0.8618 | 34.047 | 34.727 | 0.9804 |

Largest |ours / kit - 1|: tt: delays and transitions 22.4 %, cycle energy 5.7 %, input cap 9.2 %, leakage 14.2 %; ss: delays and transitions 27.8 %, cycle energy 6.6 %, input cap 8.9 %, leakage 2.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__fa_1.cdl): match.
<!-- inputs 05cab958658cd3ba -->
