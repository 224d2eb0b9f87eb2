# viafinger_hd__fa_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap CIN tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap CIN ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 1325 | 1503 | 348.4 | 439.9 | 783.5 | 953.4 | 28.41 | 28.76 | 24.14 | 24.46 | 23.15 | 23.52 | 19.62 | 19.94 | 36.62 | 35.08 | 43.25 | 36.62 | 7.592 | 6.563 | 4.955 | 7.925 | 6.863 | 5.236 | 0.65 | 1 | - |
| cdl = carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.3 | 580.7 | 1100 | 1274 | 320.1 | 410.3 | 718.8 | 885.6 | 29.18 | 29.55 | 24.55 | 24.88 | 22.77 | 23.12 | 19.29 | 19.6 | 34.54 | 34.98 | 40.26 | 39.7 | 6.929 | 7.141 | 4.869 | 7.004 | 7.491 | 5.146 | 0.65 | 1 | chosen, fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.2 | 669.8 | 1285 | 1460 | 348.2 | 440 | 779.7 | 950 | 29.55 | 29.87 | 24.75 | 25.05 | 23.03 | 23.37 | 19.5 | 19.8 | 36.62 | 35.03 | 43.25 | 39.85 | 6.887 | 7.139 | 4.92 | 6.938 | 7.467 | 5.193 | 0.65 | 1 | fails: mean delay @ 0.02 pF tt (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.3 | 660.9 | 1255 | 1430 | 345.5 | 437.2 | 780.9 | 951.2 | 29.23 | 29.56 | 24.49 | 24.8 | 22.86 | 23.2 | 19.34 | 19.64 | 36.66 | 35.07 | 43.25 | 39.85 | 6.758 | 7.008 | 4.853 | 6.793 | 7.321 | 5.12 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 559.8 | 662.4 | 1305 | 1481 | 342.8 | 434.3 | 776.1 | 945.7 | 29.12 | 29.44 | 24.39 | 24.7 | 22.7 | 23.04 | 19.18 | 19.49 | 36.69 | 35.07 | 43.25 | 39.81 | 6.792 | 7.012 | 4.81 | 6.828 | 7.326 | 5.069 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), worst leakage ss (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 490.9 | 593.5 | 1139 | 1316 | 327.3 | 417.8 | 719.4 | 886.6 | 29.95 | 30.32 | 25.18 | 25.51 | 23.28 | 23.63 | 19.76 | 20.07 | 34.43 | 34.9 | 40.15 | 39.74 | 7.153 | 7.402 | 5.047 | 7.259 | 7.779 | 5.344 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 581.7 | 684.6 | 1318 | 1494 | 335.5 | 425.7 | 742.8 | 909.4 | 30.46 | 30.8 | 25.66 | 25.95 | 23.68 | 24.03 | 20.12 | 20.43 | 34.85 | 34.96 | 40.52 | 39.85 | 7.089 | 7.41 | 5.154 | 7.188 | 7.784 | 5.474 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.1 | 675.3 | 1248 | 1453 | 348.2 | 455.7 | 765.7 | 959.9 | 27.96 | 28.28 | 23.43 | 23.71 | 21.71 | 22.03 | 18.38 | 18.66 | 35.73 | 34.02 | 43.16 | 38.85 | 6.911 | 7.147 | 4.922 | 6.964 | 7.477 | 5.195 | 0.55 | 0.84 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), worst leakage ss (pW), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.2 | 587.7 | 1100 | 1274 | 322.2 | 412.4 | 715.8 | 882.4 | 29.48 | 29.85 | 24.79 | 25.13 | 22.94 | 23.29 | 19.45 | 19.76 | 34.5 | 34.94 | 40.15 | 39.7 | 7.058 | 7.275 | 4.936 | 7.149 | 7.639 | 5.22 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 490.8 | 593.5 | 1086 | 1263 | 307.7 | 396.2 | 683 | 846.2 | 30.12 | 30.45 | 25.43 | 25.74 | 23.41 | 23.77 | 19.9 | 20.23 | 32.77 | 34.91 | 37.67 | 39.7 | 7.131 | 7.407 | 5.103 | 7.254 | 7.804 | 5.427 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 551.1 | 653.6 | 1276 | 1451 | 340.1 | 431.5 | 777.2 | 946.9 | 28.82 | 29.15 | 24.15 | 24.46 | 22.53 | 22.87 | 19.03 | 19.33 | 36.73 | 35.11 | 43.25 | 39.81 | 6.663 | 6.878 | 4.743 | 6.684 | 7.179 | 4.995 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 488.6 | 586.5 | 1139 | 1316 | 325.2 | 415.6 | 722.6 | 889.9 | 29.64 | 30.01 | 24.9 | 25.23 | 23.1 | 23.45 | 19.6 | 19.91 | 34.47 | 34.93 | 40.26 | 39.74 | 7.024 | 7.271 | 4.979 | 7.114 | 7.634 | 5.27 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 565.8 | 668.6 | 1311 | 1487 | 328.2 | 418 | 742.9 | 909.2 | 29.81 | 30.14 | 25.08 | 25.37 | 23.17 | 23.52 | 19.65 | 19.96 | 34.96 | 35.04 | 40.52 | 39.81 | 6.865 | 7.149 | 4.977 | 6.934 | 7.496 | 5.276 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 574.6 | 677.4 | 1340 | 1516 | 330.9 | 420.7 | 741.8 | 908 | 30.11 | 30.44 | 25.32 | 25.61 | 23.35 | 23.7 | 19.8 | 20.12 | 34.92 | 35 | 40.52 | 39.81 | 6.994 | 7.283 | 5.044 | 7.079 | 7.644 | 5.35 | 0.65 | 1 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: **cdl = carry p 0.55, n 0.36** (carry n 0.36, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW) (no variant meets every constraint).
