# viafinger_hd__ha_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 9 sites; sky130_fd_sc_hd__ha_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nand n | nand p | oai n | oai p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 310.1 | 411.3 | 650.8 | 801.5 | 224.5 | 305 | 463.2 | 607.2 | 22.42 | 22.83 | 19.17 | 19.53 | 18.66 | 19.03 | 15.92 | 16.24 | 27.49 | 27.21 | 32.05 | 29.48 | 3.375 | 3.126 | 3.457 | 3.198 | 0.65 | 1 | - |
| cdl = p 0.55, nand n 0.36 | 0.36 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 298.4 | 400.2 | 587.1 | 760.6 | 213.8 | 293.7 | 440.2 | 584.2 | 27.12 | 27.5 | 23.24 | 23.57 | 21.2 | 21.58 | 18.31 | 18.64 | 25.52 | 27.95 | 31.9 | 33.49 | 2.988 | 2.861 | 3.093 | 3.023 | 0.65 | 1 | chosen, fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 328.2 | 429.9 | 669.3 | 842.8 | 231.7 | 313.4 | 485.7 | 633.8 | 26.56 | 26.95 | 22.66 | 23 | 20.72 | 21.1 | 17.82 | 18.15 | 29.15 | 28.3 | 37.8 | 34.06 | 2.844 | 2.646 | 2.913 | 2.766 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 320.8 | 422.5 | 674.4 | 848.4 | 228 | 309.5 | 489.5 | 637.4 | 25.87 | 26.25 | 22.03 | 22.37 | 20.25 | 20.63 | 17.39 | 17.72 | 29.22 | 28.26 | 37.94 | 33.84 | 2.741 | 2.544 | 2.799 | 2.658 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 288.9 | 390.5 | 633.3 | 762.3 | 219.4 | 300.3 | 465 | 611.2 | 25.99 | 26.37 | 22.17 | 22.5 | 20.37 | 20.74 | 17.52 | 17.84 | 27.74 | 28.11 | 32.41 | 33.27 | 2.88 | 2.689 | 2.963 | 2.827 | 0.65 | 1 | fails: mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 328.5 | 430.3 | 694.7 | 869.1 | 220.4 | 300.9 | 466.3 | 611.8 | 26.6 | 26.96 | 22.69 | 23.03 | 20.75 | 21.13 | 17.87 | 18.19 | 27.04 | 28.09 | 37.94 | 33.84 | 2.815 | 2.683 | 2.891 | 2.818 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 295.6 | 397.3 | 601.6 | 775.6 | 211.6 | 291.3 | 441 | 584.7 | 26.68 | 27.06 | 22.82 | 23.14 | 20.86 | 21.24 | 17.99 | 18.31 | 25.56 | 27.94 | 32.04 | 33.27 | 2.954 | 2.822 | 3.056 | 2.982 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55, oai n 0.36 | 0.42 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 298.5 | 400.2 | 608.2 | 782.2 | 212.4 | 292.1 | 436 | 579.5 | 26.94 | 27.32 | 23.03 | 23.36 | 20.99 | 21.36 | 18.09 | 18.42 | 25.53 | 27.99 | 32.04 | 33.27 | 3.023 | 2.887 | 3.132 | 3.052 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55 | 0.42 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 301.3 | 403.1 | 593.6 | 767.1 | 214.6 | 294.5 | 435.1 | 578.8 | 27.38 | 27.76 | 23.45 | 23.78 | 21.33 | 21.71 | 18.42 | 18.75 | 25.49 | 27.99 | 31.9 | 33.49 | 3.057 | 2.923 | 3.169 | 3.09 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| nand p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 294.7 | 396.3 | 634.2 | 773 | 222.8 | 303.8 | 460.5 | 606.8 | 26.68 | 27.06 | 22.81 | 23.13 | 20.83 | 21.21 | 17.95 | 18.27 | 27.67 | 28.16 | 32.31 | 33.49 | 2.983 | 2.79 | 3.077 | 2.935 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 335.8 | 437.7 | 688.5 | 862.4 | 223.8 | 304.4 | 461.2 | 606.8 | 27.29 | 27.66 | 23.33 | 23.67 | 21.22 | 21.6 | 18.3 | 18.63 | 26.96 | 28.13 | 37.8 | 34.06 | 2.918 | 2.784 | 3.005 | 2.927 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.65, n 0.36 | 0.36 | 0.65 | 0.36 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.36 | 0.55 | 0.36 | 0.55 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- nand p 0.65, n 0.36: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__ha_1: the strip needs 4.930 um = 11 sites, asked 9

Chosen: **cdl = p 0.55, nand n 0.36** (nand n 0.36, nand p 0.55, oai n 0.42, oai p 0.55, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) (no variant meets every constraint).
