# viafinger_hd__xor2_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__xor2_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on the pfet model's W bin edges (0.84, 0.94, 1.00), and the NOR pfets inside the 0.94-1.00 um bin, where at L 0.15 the drive barely grows towards 1.00 um while the off-current keeps growing (compare the rows kit sizing and nor p 0.99 / 0.98 / 0.97). `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nor n | nor p | aoi n | aoi p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | 192.2 | 400 | 334.8 | 684.8 | 154.2 | 288.7 | 275.2 | 518.9 | 14.7 | 14.96 | 12.9 | 13.08 | 11.06 | 11.21 | 9.713 | 9.767 | 14.62 | 19.71 | 16.59 | 21.97 | 4.613 | 4.499 | 4.79 | 4.727 | 1.3 | 1 | - |
| cdl = nor p 0.98 | 0.65 | 0.98 | 0.65 | 1 | 189.5 | 397.7 | 333.8 | 678.1 | 151.3 | 286.2 | 268.5 | 513.1 | 13.85 | 14.12 | 12.1 | 12.29 | 10.44 | 10.59 | 9.125 | 9.18 | 14.39 | 18.94 | 16.13 | 21.93 | 4.532 | 4.48 | 4.724 | 4.758 | 1.3 | 1 | chosen |
| kit sizing | 0.65 | 1 | 0.65 | 1 | 189.5 | 397.7 | 332.2 | 678.3 | 150.9 | 285.8 | 268 | 512.4 | 13.9 | 14.17 | 12.14 | 12.33 | 10.46 | 10.61 | 9.137 | 9.192 | 14.62 | 19 | 16.59 | 22.03 | 4.53 | 4.487 | 4.719 | 4.766 | 1.3 | 1 | fails: worst leakage ss (pW) |
| nor p 0.99 | 0.65 | 0.99 | 0.65 | 1 | 189.5 | 397.7 | 330.9 | 678.2 | 151.1 | 286 | 267.8 | 512.2 | 13.88 | 14.15 | 12.13 | 12.32 | 10.45 | 10.6 | 9.133 | 9.188 | 14.51 | 18.97 | 16.36 | 21.98 | 4.54 | 4.487 | 4.733 | 4.766 | 1.3 | 1 | fails: worst leakage ss (pW) |
| nor p 0.97 | 0.65 | 0.97 | 0.65 | 1 | 189.5 | 397.7 | 337.9 | 678.1 | 151.6 | 286.5 | 269.4 | 514.2 | 13.83 | 14.1 | 12.07 | 12.27 | 10.43 | 10.58 | 9.116 | 9.172 | 14.28 | 18.92 | 15.9 | 21.89 | 4.523 | 4.474 | 4.714 | 4.751 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.95 | 0.65 | 0.95 | 0.65 | 1 | 189.5 | 397.7 | 346.9 | 677.9 | 152.3 | 287.4 | 271.6 | 516.7 | 13.77 | 14.05 | 12.02 | 12.22 | 10.42 | 10.57 | 9.098 | 9.157 | 14.05 | 18.87 | 15.44 | 21.81 | 4.506 | 4.461 | 4.694 | 4.736 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.94 | 0.65 | 0.94 | 0.65 | 1 | 189.5 | 397.7 | 351.7 | 677.9 | 152.7 | 287.9 | 272.7 | 518 | 13.75 | 14.02 | 12 | 12.2 | 10.41 | 10.56 | 9.09 | 9.149 | 13.93 | 18.85 | 15.2 | 21.77 | 4.497 | 4.454 | 4.685 | 4.728 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.84 | 0.65 | 0.84 | 0.65 | 1 | 195.8 | 397.7 | 359.7 | 676.5 | 154.2 | 289.5 | 274.3 | 519.5 | 13.45 | 13.7 | 11.84 | 11.89 | 10.3 | 10.45 | 8.975 | 9.037 | 14.18 | 18.76 | 15.75 | 21.71 | 4.403 | 4.385 | 4.575 | 4.649 | 1.3 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps) |
| nor p 2 fingers | 0.65 | 1.96 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| nor n 0.55 | 0.55 | 1 | 0.65 | 1 | 189.8 | 398 | 333.6 | 690.3 | 153.3 | 288.1 | 270.1 | 514.4 | 13.71 | 13.97 | 11.96 | 12.16 | 10.38 | 10.53 | 9.06 | 9.113 | 14.6 | 18.74 | 16.59 | 22.03 | 4.424 | 4.37 | 4.615 | 4.647 | 1.3 | 1 | fails: worst delay @ 0.02 pF ss (ps), worst leakage ss (pW) |
| nor n 0.42 | 0.42 | 1 | 0.65 | 1 | 196.7 | 403.4 | 352.3 | 708.8 | 154.9 | 289.6 | 273.4 | 517.5 | 13.44 | 13.7 | 11.75 | 11.92 | 10.26 | 10.41 | 8.961 | 9.012 | 14.56 | 18.74 | 16.59 | 22.03 | 4.265 | 4.209 | 4.453 | 4.481 | 1.3 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst leakage ss (pW) |
| aoi n 0.55 | 0.65 | 1 | 0.55 | 1 | 190 | 391.4 | 341.1 | 665.8 | 155.2 | 299 | 272.8 | 531.8 | 13.49 | 13.73 | 11.78 | 11.94 | 10 | 10.13 | 8.738 | 8.781 | 14.57 | 18.4 | 16.46 | 21.25 | 4.425 | 4.417 | 4.619 | 4.69 | 1.1 | 1 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |
| aoi p 0.99 | 0.65 | 1 | 0.65 | 0.99 | 190.3 | 400 | 332.1 | 675.2 | 151.2 | 286.8 | 267.1 | 510.6 | 13.88 | 14.15 | 12.13 | 12.32 | 10.43 | 10.58 | 9.116 | 9.169 | 14.57 | 18.97 | 16.59 | 22.03 | 4.54 | 4.485 | 4.733 | 4.764 | 1.3 | 0.99 | fails: worst delay @ 0.02 pF tt (ps), worst leakage ss (pW), output pfet W |
| nor p 0.98, nor n 0.55 | 0.55 | 0.98 | 0.65 | 1 | 189.8 | 398 | 333.4 | 690.2 | 153.6 | 288.5 | 270.4 | 514.9 | 13.65 | 13.92 | 11.91 | 12.11 | 10.36 | 10.51 | 9.043 | 9.097 | 14.37 | 18.68 | 16.13 | 21.93 | 4.407 | 4.357 | 4.596 | 4.632 | 1.3 | 1 | fails: worst delay @ 0.02 pF ss (ps) |
| nor p 0.98, aoi p 0.99 | 0.65 | 0.98 | 0.65 | 0.99 | 190.3 | 400 | 333.4 | 675 | 151.6 | 287.3 | 267.5 | 511.1 | 13.83 | 14.1 | 12.08 | 12.27 | 10.42 | 10.56 | 9.099 | 9.153 | 14.34 | 18.92 | 16.13 | 21.93 | 4.522 | 4.472 | 4.713 | 4.749 | 1.3 | 0.99 | fails: worst delay @ 0.02 pF tt (ps), output pfet W |
| n 0.55 | 0.55 | 1 | 0.55 | 1 | 187.5 | 391.7 | 335.2 | 677.2 | 157.4 | 301.2 | 274.5 | 533.5 | 13.28 | 13.52 | 11.58 | 11.75 | 9.917 | 10.05 | 8.651 | 8.692 | 14.54 | 18.15 | 16.46 | 21.25 | 4.275 | 4.287 | 4.462 | 4.557 | 1.1 | 1 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |

Variants that do not fit:

- nor p 2 fingers: viafinger_hd__xor2_1: column 0: MN2 folds into 1 fingers, MP2 into 2; list them so both rows fold alike

Chosen: **cdl = nor p 0.98** (nor n 0.65, nor p 0.98, aoi n 0.65, aoi p 1); the hand CDL's sizing.

Unmet by the chosen: none.
