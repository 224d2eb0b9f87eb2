# viafinger_hd__fa_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap CIN tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap CIN ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 1325 | 1503 | 348.4 | 439.9 | 783.5 | 953.4 | 28.41 | 28.76 | 24.14 | 24.46 | 23.15 | 23.52 | 19.62 | 19.94 | 36.62 | 35.08 | 43.25 | 36.62 | 7.592 | 6.563 | 4.955 | 7.925 | 6.863 | 5.236 | 0.65 | 1 | - |
| cdl = carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 477 | 579.6 | 1073 | 1250 | 316.9 | 406.5 | 701.5 | 866.7 | 27.71 | 28.11 | 23.6 | 23.97 | 22.48 | 22.85 | 18.97 | 19.3 | 34.5 | 34.94 | 37.77 | 36.62 | 7.025 | 7.191 | 4.935 | 7.366 | 7.44 | 5.14 | 0.65 | 1 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 565.2 | 668.2 | 1287 | 1465 | 342.9 | 434.1 | 765.7 | 934.7 | 27.96 | 28.32 | 23.73 | 24.07 | 22.59 | 22.95 | 19.05 | 19.36 | 36.62 | 35.03 | 43.25 | 36.52 | 6.885 | 7.05 | 4.906 | 7.195 | 7.265 | 5.103 | 0.65 | 1 | meets every constraint |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 553.6 | 656.6 | 1258 | 1436 | 340.2 | 431.3 | 767 | 935.9 | 27.6 | 27.97 | 23.42 | 23.75 | 22.42 | 22.78 | 18.89 | 19.21 | 36.66 | 35.07 | 43.25 | 36.6 | 6.755 | 6.921 | 4.839 | 7.052 | 7.122 | 5.03 | 0.65 | 1 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 556 | 658.7 | 1304 | 1482 | 337.4 | 428.3 | 761.8 | 930.1 | 27.5 | 27.86 | 23.28 | 23.62 | 22.26 | 22.62 | 18.73 | 19.05 | 36.69 | 35.07 | 43.25 | 36.62 | 6.757 | 6.941 | 4.811 | 7.055 | 7.142 | 4.993 | 0.65 | 1 | fails: mean leakage tt (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 579.3 | 682.3 | 1324 | 1502 | 338.5 | 429.6 | 762 | 930.7 | 28.36 | 28.73 | 24.14 | 24.46 | 22.8 | 23.16 | 19.25 | 19.56 | 36.75 | 35.12 | 43.25 | 36.6 | 7.079 | 7.237 | 5 | 7.388 | 7.456 | 5.2 | 0.65 | 1 | fails: worst energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), input cap B tt (fF) |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 484.2 | 587 | 1101 | 1274 | 322 | 411.9 | 705.5 | 871.3 | 28.13 | 28.54 | 23.95 | 24.31 | 22.81 | 23.19 | 19.28 | 19.61 | 34.43 | 34.9 | 37.77 | 36.52 | 7.152 | 7.3 | 5.029 | 7.506 | 7.563 | 5.249 | 0.65 | 1 | fails: input cap B tt (fF), input cap B ss (fF) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 574.9 | 678 | 1313 | 1491 | 330.8 | 420.4 | 730.4 | 895.9 | 28.42 | 28.77 | 24.18 | 24.48 | 23.23 | 23.6 | 19.66 | 19.98 | 34.85 | 34.96 | 40.52 | 36.52 | 7.154 | 7.281 | 5.104 | 7.51 | 7.542 | 5.347 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), input cap B tt (fF) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | 474.2 | 559.5 | 1103 | 1276 | 310.1 | 399.1 | 665.5 | 828.8 | 28.61 | 29.02 | 24.35 | 24.73 | 23.14 | 23.53 | 19.57 | 19.9 | 34.31 | 35.2 | 37.77 | 36.77 | 7.375 | 7.479 | 5.102 | 7.742 | 7.779 | 5.353 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean leakage ss (pW), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 468 | 570.6 | 1061 | 1232 | 314.8 | 404.3 | 704.5 | 869.9 | 27.55 | 27.95 | 23.47 | 23.83 | 22.3 | 22.68 | 18.82 | 19.14 | 34.54 | 34.98 | 37.93 | 36.71 | 6.892 | 7.062 | 4.868 | 7.221 | 7.296 | 5.067 | 0.65 | 1 | fails: worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 476.1 | 578.8 | 1072 | 1250 | 302.9 | 390.9 | 670.1 | 832.1 | 28.5 | 28.87 | 24.36 | 24.7 | 22.93 | 23.31 | 19.42 | 19.75 | 32.77 | 34.91 | 34.54 | 36.71 | 7.156 | 7.293 | 5.067 | 7.53 | 7.573 | 5.312 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), worst leakage ss (pW), input cap B tt (fF), input cap B ss (fF) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 544.5 | 647.2 | 1274 | 1453 | 334.8 | 425.6 | 762.9 | 931.2 | 27.14 | 27.5 | 22.97 | 23.3 | 22.09 | 22.45 | 18.58 | 18.9 | 36.73 | 35.11 | 43.25 | 36.71 | 6.625 | 6.812 | 4.744 | 6.91 | 6.999 | 4.921 | 0.65 | 1 | fails: mean leakage tt (pW), mean leakage ss (pW), worst leakage ss (pW) |
| carry p 0.55, carry n 0.36 | 0.36 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 475.2 | 578 | 1101 | 1274 | 319.9 | 409.7 | 708.6 | 874.5 | 27.81 | 28.21 | 23.69 | 24.05 | 22.64 | 23.01 | 19.13 | 19.45 | 34.47 | 34.93 | 37.93 | 36.6 | 7.023 | 7.171 | 4.963 | 7.363 | 7.419 | 5.177 | 0.65 | 1 | meets every constraint |
| sum p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 554.2 | 657.1 | 1300 | 1479 | 323.4 | 412.7 | 730.2 | 895.2 | 28 | 28.36 | 23.83 | 24.13 | 22.73 | 23.09 | 19.19 | 19.51 | 34.96 | 35.04 | 40.52 | 36.71 | 6.895 | 7.043 | 4.943 | 7.224 | 7.275 | 5.165 | 0.65 | 1 | fails: worst leakage ss (pW) |
| sum p 0.55, sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 565.7 | 668.6 | 1330 | 1508 | 326.1 | 415.4 | 729 | 894 | 28.17 | 28.52 | 23.96 | 24.27 | 22.9 | 23.27 | 19.34 | 19.66 | 34.92 | 35 | 40.52 | 36.62 | 7.027 | 7.172 | 5.01 | 7.37 | 7.419 | 5.237 | 0.65 | 1 | fails: worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps) |

Variants that do not fit:

- inv 0.55/0.84: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: **cdl = carry p 0.55, sum n 0.36** (carry n 0.42, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: none.
