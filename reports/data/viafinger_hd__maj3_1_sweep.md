# viafinger_hd__maj3_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 8 sites; sky130_fd_sc_hd__maj3_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | AB n | C n | AB p | C p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap C tt (fF) | input cap A ss (fF) | input cap B ss (fF) | input cap C ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 370.6 | 445.6 | 844.7 | 994.2 | 254.4 | 345.8 | 553.7 | 723.2 | 14.28 | 14.64 | 12.07 | 12.37 | 13.78 | 14.15 | 11.79 | 12.11 | 22.71 | 21.28 | 27.48 | 27.29 | 3.038 | 3.072 | 3.571 | 3.035 | 3.074 | 3.704 | 0.65 | 1 | - |
| cdl = n 0.36 | 0.36 | 0.36 | 0.42 | 0.42 | 0.65 | 1 | 320.3 | 388.9 | 706 | 841.2 | 221 | 307 | 471.2 | 628 | 12.33 | 12.74 | 10.34 | 10.69 | 11.53 | 11.94 | 9.751 | 10.1 | 17.15 | 16.72 | 21.77 | 23.51 | 3.234 | 3.299 | 1.505 | 3.252 | 3.322 | 1.517 | 0.65 | 1 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 330 | 399.1 | 732.9 | 869.5 | 225.5 | 311.8 | 474.6 | 631.8 | 12.64 | 13.05 | 10.65 | 10.99 | 11.77 | 12.18 | 9.984 | 10.33 | 17.11 | 16.69 | 21.77 | 23.71 | 3.364 | 3.435 | 1.588 | 3.396 | 3.473 | 1.607 | 0.65 | 1 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| p 0.55 | 0.42 | 0.42 | 0.55 | 0.55 | 0.65 | 1 | 282.1 | 346.2 | 596.9 | 722.7 | 206.7 | 290.7 | 420.7 | 573 | 13.12 | 13.54 | 11.11 | 11.47 | 12.23 | 12.65 | 10.44 | 10.79 | 14.92 | 16.56 | 18.97 | 23.71 | 3.629 | 3.712 | 1.731 | 3.708 | 3.803 | 1.775 | 0.65 | 1 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| n 0.36, p 0.55 | 0.36 | 0.36 | 0.55 | 0.55 | 0.65 | 1 | 274.6 | 338.3 | 576.9 | 701.5 | 203.1 | 286.9 | 420.3 | 572.4 | 12.81 | 13.23 | 10.82 | 11.18 | 11.99 | 12.41 | 10.2 | 10.56 | 14.96 | 16.59 | 18.97 | 23.51 | 3.499 | 3.576 | 1.648 | 3.563 | 3.652 | 1.685 | 0.65 | 1 | fails: input cap A tt (fF), input cap B tt (fF), input cap A ss (fF), input cap B ss (fF) |
| AB n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, C p 0.55 | 0.36 | 0.36 | 0.42 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.50 | 0.5 | 0.5 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| p 0.65 | 0.42 | 0.42 | 0.65 | 0.65 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| n 0.36, inv 0.55/0.84 | 0.36 | 0.36 | 0.42 | 0.42 | 0.55 | 0.84 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- AB n 0.36: viafinger_hd__maj3_1: the strip needs 3.710 um = 9 sites, asked 8
- n 0.36, C p 0.55: viafinger_hd__maj3_1: the strip needs 3.710 um = 9 sites, asked 8
- n 0.50: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16
- p 0.65: Magic DRC in context: 40 errors Local interconnect spacing < 34 (li.3) x32; Core local interconnect spacing < 28 (li.c2) x8
- n 0.36, inv 0.55/0.84: Magic DRC in context: 16 errors Local interconnect spacing < 34 (li.3) x16

Chosen: **cdl = n 0.36** (AB n 0.36, C n 0.36, AB p 0.42, C p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: none.
