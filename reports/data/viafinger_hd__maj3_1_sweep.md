# viafinger_hd__maj3_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__maj3_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | AB n | C n | AB p | C p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap C tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap C ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 370.6 | 445.6 | 844.7 | 994.2 | 254.4 | 345.8 | 553.7 | 723.2 | 14.28 | 14.64 | 12.07 | 12.37 | 13.78 | 14.15 | 11.79 | 12.11 | 22.71 | 21.28 | 27.48 | 27.29 | 3.038 | 3.072 | 3.571 | 3.035 | 3.074 | 3.704 | 0.65 | 1 | - |
| cdl = n 0.36 | 0.36 | 0.36 | 0.42 | 0.42 | 0.65 | 1 | 312.7 | 381 | 688.8 | 823.6 | 218.9 | 304.8 | 466.8 | 623.3 | 12.09 | 12.5 | 10.15 | 10.49 | 11.39 | 11.8 | 9.638 | 9.99 | 17.15 | 16.29 | 21.77 | 21.78 | 3.232 | 3.244 | 1.555 | 3.202 | 3.256 | 1.53 | 0.65 | 1 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 321.6 | 390.4 | 712.9 | 849.1 | 223.3 | 309.4 | 469.9 | 626.7 | 12.37 | 12.78 | 10.43 | 10.77 | 11.62 | 12.03 | 9.86 | 10.21 | 17.11 | 16.26 | 21.77 | 21.84 | 3.359 | 3.378 | 1.638 | 3.346 | 3.405 | 1.621 | 0.65 | 1 | fails: input cap A tt (fF), input cap A ss (fF), input cap B ss (fF) |
| p 0.55 | 0.42 | 0.42 | 0.55 | 0.55 | 0.65 | 1 | 275.6 | 339.5 | 582.3 | 707.6 | 204.7 | 288.6 | 416.6 | 568.6 | 12.85 | 13.27 | 10.89 | 11.24 | 12.07 | 12.49 | 10.3 | 10.66 | 14.92 | 16.13 | 18.97 | 21.84 | 3.622 | 3.654 | 1.779 | 3.658 | 3.733 | 1.789 | 0.65 | 1 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| n 0.36, p 0.55 | 0.36 | 0.36 | 0.55 | 0.55 | 0.65 | 1 | 268.7 | 332.1 | 564.2 | 688.4 | 201.2 | 284.9 | 416.5 | 568.3 | 12.56 | 12.98 | 10.62 | 10.98 | 11.84 | 12.25 | 10.08 | 10.44 | 14.96 | 16.16 | 18.97 | 21.78 | 3.494 | 3.519 | 1.696 | 3.515 | 3.584 | 1.699 | 0.65 | 1 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| AB n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, C p 0.55 | 0.36 | 0.36 | 0.42 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.50 | 0.5 | 0.5 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| p 0.65 | 0.42 | 0.42 | 0.65 | 0.65 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, inv 0.55/0.84 | 0.36 | 0.36 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- AB n 0.36: viafinger_hd__maj3_1: the strip needs 3.250 um = 8 sites, asked 7
- n 0.36, C p 0.55: viafinger_hd__maj3_1: the strip needs 3.250 um = 8 sites, asked 7
- n 0.50: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16
- p 0.65: Magic DRC in context: 40 errors Local interconnect spacing < 34 (li.3) x32; Core local interconnect spacing < 28 (li.c2) x8
- n 0.36, inv 0.55/0.84: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16

Chosen: **cdl = n 0.36** (AB n 0.36, C n 0.36, AB p 0.42, C p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: none.
