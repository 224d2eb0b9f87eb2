# viafinger_hd__xor2_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__xor2_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on the pfet model's W bin edges (0.84, 0.94, 1.00), and the NOR pfets inside the 0.94-1.00 um bin, where at L 0.15 the drive barely grows towards 1.00 um while the off-current keeps growing (compare the rows kit sizing and nor p 0.99 / 0.98 / 0.97). `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nor n | nor p | aoi n | aoi p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | 192.2 | 400 | 334.8 | 684.8 | 154.2 | 288.7 | 275.2 | 518.9 | 14.7 | 14.96 | 12.9 | 13.08 | 11.06 | 11.21 | 9.713 | 9.767 | 14.62 | 19.71 | 16.59 | 21.97 | 4.613 | 4.499 | 4.79 | 4.727 | 1.3 | 1 | - |
| cdl = nor p 0.98 | 0.65 | 0.98 | 0.65 | 1 | 190.6 | 398.8 | 334.3 | 678.3 | 151.6 | 286.6 | 269.1 | 513.7 | 13.88 | 14.15 | 12.12 | 12.32 | 10.51 | 10.66 | 9.187 | 9.244 | 14.39 | 18.94 | 16.13 | 21.93 | 4.532 | 4.455 | 4.723 | 4.731 | 1.3 | 1 | chosen |
| kit sizing | 0.65 | 1 | 0.65 | 1 | 190.6 | 398.8 | 332.6 | 678.4 | 151.3 | 286.1 | 268.6 | 513.1 | 13.92 | 14.19 | 12.17 | 12.36 | 10.53 | 10.68 | 9.199 | 9.256 | 14.62 | 19 | 16.59 | 22.03 | 4.53 | 4.462 | 4.719 | 4.738 | 1.3 | 1 | fails: worst leakage ss (pW) |
| nor p 0.99 | 0.65 | 0.99 | 0.65 | 1 | 190.6 | 398.8 | 331.3 | 678.4 | 151.4 | 286.3 | 268.3 | 512.9 | 13.91 | 14.18 | 12.15 | 12.34 | 10.52 | 10.67 | 9.195 | 9.252 | 14.51 | 18.97 | 16.36 | 21.98 | 4.54 | 4.461 | 4.733 | 4.738 | 1.3 | 1 | fails: worst leakage ss (pW) |
| nor p 0.97 | 0.65 | 0.97 | 0.65 | 1 | 190.6 | 398.8 | 338.3 | 678.2 | 151.9 | 286.9 | 270 | 514.9 | 13.85 | 14.13 | 12.1 | 12.29 | 10.5 | 10.65 | 9.178 | 9.236 | 14.28 | 18.92 | 15.9 | 21.89 | 4.523 | 4.448 | 4.714 | 4.723 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.95 | 0.65 | 0.95 | 0.65 | 1 | 190.6 | 398.8 | 347.4 | 678.1 | 152.6 | 287.7 | 272.2 | 517.3 | 13.8 | 14.08 | 12.05 | 12.25 | 10.49 | 10.64 | 9.161 | 9.221 | 14.05 | 18.87 | 15.44 | 21.81 | 4.506 | 4.435 | 4.694 | 4.708 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.94 | 0.65 | 0.94 | 0.65 | 1 | 190.6 | 398.8 | 352.2 | 678 | 153 | 288.2 | 273.3 | 518.6 | 13.77 | 14.05 | 12.02 | 12.22 | 10.48 | 10.63 | 9.152 | 9.213 | 13.93 | 18.85 | 15.2 | 21.77 | 4.497 | 4.429 | 4.685 | 4.701 | 1.3 | 1 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.84 | 0.65 | 0.84 | 0.65 | 1 | 196 | 398.8 | 360.2 | 676.6 | 154.5 | 289.9 | 274.9 | 520.2 | 13.48 | 13.73 | 11.87 | 11.91 | 10.36 | 10.52 | 9.037 | 9.101 | 14.18 | 18.76 | 15.75 | 21.71 | 4.403 | 4.36 | 4.575 | 4.621 | 1.3 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps) |
| nor p 2 fingers | 0.65 | 1.96 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| nor n 0.55 | 0.55 | 1 | 0.65 | 1 | 190.9 | 399.1 | 333.8 | 690.5 | 153.6 | 288.4 | 270.7 | 515.1 | 13.73 | 14 | 11.99 | 12.18 | 10.45 | 10.6 | 9.123 | 9.178 | 14.6 | 18.74 | 16.59 | 22.03 | 4.424 | 4.345 | 4.615 | 4.62 | 1.3 | 1 | fails: worst delay @ 0.02 pF ss (ps), worst leakage ss (pW) |
| nor n 0.42 | 0.42 | 1 | 0.65 | 1 | 196.9 | 403.6 | 352.5 | 709 | 155.2 | 289.9 | 274 | 518.2 | 13.47 | 13.73 | 11.79 | 11.94 | 10.33 | 10.48 | 9.024 | 9.077 | 14.56 | 18.74 | 16.59 | 22.03 | 4.266 | 4.185 | 4.452 | 4.455 | 1.3 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst leakage ss (pW) |
| aoi n 0.55 | 0.65 | 1 | 0.55 | 1 | 190.3 | 392.5 | 341.5 | 666 | 155.5 | 299.4 | 273.4 | 532.6 | 13.51 | 13.76 | 11.8 | 11.97 | 10.07 | 10.2 | 8.801 | 8.845 | 14.57 | 18.4 | 16.46 | 21.25 | 4.425 | 4.392 | 4.619 | 4.662 | 1.1 | 1 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |
| aoi p 0.99 | 0.65 | 1 | 0.65 | 0.99 | 191.4 | 401.1 | 332.5 | 675.3 | 151.6 | 287.2 | 267.7 | 511.2 | 13.91 | 14.18 | 12.15 | 12.34 | 10.5 | 10.65 | 9.178 | 9.233 | 14.57 | 18.97 | 16.59 | 22.03 | 4.54 | 4.459 | 4.733 | 4.735 | 1.3 | 0.99 | fails: worst delay @ 0.02 pF tt (ps), worst leakage ss (pW), output pfet W |
| nor p 0.98, nor n 0.55 | 0.55 | 0.98 | 0.65 | 1 | 190.9 | 399.1 | 333.6 | 690.3 | 153.9 | 288.8 | 271 | 515.6 | 13.68 | 13.95 | 11.94 | 12.13 | 10.43 | 10.58 | 9.106 | 9.161 | 14.37 | 18.68 | 16.13 | 21.93 | 4.407 | 4.332 | 4.596 | 4.605 | 1.3 | 1 | fails: worst delay @ 0.02 pF ss (ps), mean delay @ 0.02 pF tt (ps) |
| nor p 0.98, aoi p 0.99 | 0.65 | 0.98 | 0.65 | 0.99 | 191.4 | 401.1 | 333.8 | 675.2 | 151.9 | 287.6 | 268.1 | 511.8 | 13.86 | 14.13 | 12.1 | 12.29 | 10.49 | 10.63 | 9.161 | 9.216 | 14.34 | 18.92 | 16.13 | 21.93 | 4.522 | 4.446 | 4.713 | 4.72 | 1.3 | 0.99 | fails: worst delay @ 0.02 pF tt (ps), output pfet W |
| n 0.55 | 0.55 | 1 | 0.55 | 1 | 187.8 | 392.9 | 335.7 | 677.4 | 157.7 | 301.5 | 275.2 | 534.3 | 13.31 | 13.55 | 11.6 | 11.77 | 9.986 | 10.12 | 8.714 | 8.756 | 14.54 | 18.15 | 16.46 | 21.25 | 4.275 | 4.262 | 4.461 | 4.53 | 1.1 | 1 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |

Variants that do not fit:

- nor p 2 fingers: viafinger_hd__xor2_1: column 0: MN2 folds into 1 fingers, MP2 into 2; list them so both rows fold alike

Chosen: **cdl = nor p 0.98** (nor n 0.65, nor p 0.98, aoi n 0.65, aoi p 1); the hand CDL's sizing.

Unmet by the chosen: none.
