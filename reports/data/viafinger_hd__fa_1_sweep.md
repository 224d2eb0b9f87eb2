# viafinger_hd__fa_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap CIN tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap CIN ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 1325 | 1503 | 348.4 | 439.9 | 783.5 | 953.4 | 28.41 | 28.76 | 24.14 | 24.46 | 23.15 | 23.52 | 19.62 | 19.94 | 36.62 | 35.08 | 43.25 | 36.62 | 7.592 | 6.563 | 4.955 | 7.925 | 6.863 | 5.236 | 0.65 | 1 | - |
| cdl = carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.5 | 581 | 1102 | 1277 | 320.4 | 410.6 | 719.6 | 886.5 | 29.19 | 29.56 | 24.56 | 24.89 | 22.78 | 23.13 | 19.3 | 19.62 | 34.54 | 34.98 | 40.26 | 39.7 | 6.926 | 7.137 | 4.869 | 6.999 | 7.484 | 5.145 | 0.65 | 1 | chosen, fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.4 | 670.1 | 1285 | 1460 | 348.5 | 440.3 | 780.5 | 950.9 | 29.57 | 29.89 | 24.76 | 25.07 | 23.05 | 23.39 | 19.52 | 19.82 | 36.62 | 35.03 | 43.25 | 39.85 | 6.884 | 7.135 | 4.92 | 6.933 | 7.459 | 5.192 | 0.65 | 1 | fails: mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.6 | 661.2 | 1256 | 1431 | 345.8 | 437.5 | 781.8 | 952.2 | 29.25 | 29.58 | 24.51 | 24.81 | 22.88 | 23.22 | 19.36 | 19.66 | 36.66 | 35.07 | 43.25 | 39.85 | 6.756 | 7.004 | 4.853 | 6.788 | 7.314 | 5.118 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 560.1 | 662.6 | 1306 | 1482 | 343 | 434.6 | 776.8 | 946.6 | 29.13 | 29.45 | 24.4 | 24.71 | 22.72 | 23.06 | 19.2 | 19.51 | 36.69 | 35.07 | 43.25 | 39.81 | 6.789 | 7.008 | 4.81 | 6.823 | 7.319 | 5.068 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 491.2 | 593.7 | 1141 | 1318 | 327.6 | 418.1 | 720.3 | 887.6 | 29.97 | 30.34 | 25.19 | 25.52 | 23.29 | 23.64 | 19.78 | 20.09 | 34.43 | 34.9 | 40.15 | 39.74 | 7.151 | 7.398 | 5.046 | 7.254 | 7.772 | 5.343 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 582 | 684.9 | 1319 | 1495 | 335.8 | 425.9 | 743.5 | 910.2 | 30.48 | 30.81 | 25.67 | 25.97 | 23.7 | 24.05 | 20.14 | 20.45 | 34.85 | 34.96 | 40.52 | 39.85 | 7.087 | 7.406 | 5.153 | 7.183 | 7.778 | 5.473 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.4 | 675.6 | 1249 | 1454 | 348.5 | 456 | 766.6 | 960.9 | 27.98 | 28.29 | 23.45 | 23.72 | 21.73 | 22.05 | 18.4 | 18.67 | 35.73 | 34.02 | 43.16 | 38.85 | 6.909 | 7.142 | 4.921 | 6.959 | 7.469 | 5.194 | 0.55 | 0.84 | fails: mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), worst leakage ss (pW), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.5 | 588 | 1102 | 1277 | 322.5 | 412.7 | 716.6 | 883.3 | 29.49 | 29.86 | 24.81 | 25.14 | 22.96 | 23.31 | 19.46 | 19.78 | 34.5 | 34.94 | 40.15 | 39.7 | 7.055 | 7.271 | 4.936 | 7.144 | 7.631 | 5.218 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 491 | 593.8 | 1087 | 1264 | 307.9 | 396.4 | 683.6 | 846.9 | 30.13 | 30.47 | 25.44 | 25.76 | 23.42 | 23.78 | 19.92 | 20.24 | 32.77 | 34.91 | 37.67 | 39.7 | 7.129 | 7.403 | 5.102 | 7.249 | 7.798 | 5.426 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 551.4 | 653.9 | 1276 | 1452 | 340.3 | 431.8 | 777.9 | 947.8 | 28.84 | 29.16 | 24.17 | 24.47 | 22.54 | 22.88 | 19.04 | 19.35 | 36.73 | 35.11 | 43.25 | 39.81 | 6.66 | 6.874 | 4.743 | 6.679 | 7.172 | 4.994 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 489.2 | 586.7 | 1141 | 1318 | 325.5 | 415.9 | 723.5 | 890.9 | 29.65 | 30.02 | 24.91 | 25.24 | 23.12 | 23.47 | 19.62 | 19.93 | 34.47 | 34.93 | 40.26 | 39.74 | 7.022 | 7.267 | 4.979 | 7.109 | 7.627 | 5.269 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 566 | 668.9 | 1311 | 1487 | 328.4 | 418.2 | 743.6 | 909.9 | 29.83 | 30.16 | 25.09 | 25.38 | 23.19 | 23.54 | 19.66 | 19.98 | 34.96 | 35.04 | 40.52 | 39.81 | 6.863 | 7.145 | 4.976 | 6.929 | 7.49 | 5.275 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 574.8 | 677.7 | 1341 | 1517 | 331.1 | 421 | 742.4 | 908.7 | 30.12 | 30.45 | 25.33 | 25.62 | 23.37 | 23.72 | 19.82 | 20.13 | 34.92 | 35 | 40.52 | 39.81 | 6.992 | 7.278 | 5.043 | 7.074 | 7.637 | 5.349 | 0.65 | 1 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: **cdl = carry p 0.55, n 0.36** (carry n 0.36, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) (no variant meets every constraint).
