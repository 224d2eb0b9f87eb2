# viafinger_hd__ha_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 9 sites; sky130_fd_sc_hd__ha_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nand n | nand p | oai n | oai p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 310.1 | 411.3 | 650.8 | 801.5 | 224.5 | 305 | 463.2 | 607.2 | 22.42 | 22.83 | 19.17 | 19.53 | 18.66 | 19.03 | 15.92 | 16.24 | 27.49 | 27.21 | 32.05 | 29.48 | 3.375 | 3.126 | 3.457 | 3.198 | 0.65 | 1 | - |
| cdl = p 0.55, nand n 0.36 | 0.36 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 298.6 | 400.4 | 587.4 | 760.9 | 213.9 | 293.8 | 440.5 | 584.5 | 27.13 | 27.5 | 23.24 | 23.57 | 21.22 | 21.6 | 18.32 | 18.65 | 25.52 | 27.95 | 31.9 | 33.49 | 2.998 | 2.894 | 3.102 | 3.055 | 0.65 | 1 | chosen, fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 328.4 | 430.1 | 669.6 | 843.2 | 231.8 | 313.6 | 486 | 634.2 | 26.57 | 26.95 | 22.66 | 23 | 20.74 | 21.12 | 17.84 | 18.16 | 29.15 | 28.3 | 37.8 | 34.06 | 2.855 | 2.68 | 2.922 | 2.798 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 321 | 422.7 | 674.8 | 848.7 | 228.1 | 309.7 | 489.8 | 637.7 | 25.88 | 26.26 | 22.03 | 22.37 | 20.27 | 20.65 | 17.4 | 17.73 | 29.22 | 28.26 | 37.94 | 33.84 | 2.752 | 2.578 | 2.809 | 2.69 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 289.1 | 390.7 | 633.7 | 764.6 | 219.6 | 300.5 | 465.4 | 611.6 | 26 | 26.38 | 22.18 | 22.5 | 20.39 | 20.76 | 17.53 | 17.86 | 27.74 | 28.11 | 32.41 | 33.27 | 2.89 | 2.722 | 2.973 | 2.859 | 0.65 | 1 | fails: mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 328.7 | 430.5 | 695.1 | 869.5 | 220.6 | 301.1 | 466.6 | 612.1 | 26.61 | 26.97 | 22.69 | 23.03 | 20.77 | 21.15 | 17.88 | 18.21 | 27.04 | 28.09 | 37.94 | 33.84 | 2.826 | 2.716 | 2.901 | 2.85 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 295.8 | 397.5 | 602 | 776 | 211.8 | 291.5 | 441.3 | 585 | 26.69 | 27.06 | 22.82 | 23.14 | 20.88 | 21.26 | 18 | 18.32 | 25.56 | 27.94 | 32.04 | 33.27 | 2.965 | 2.855 | 3.065 | 3.014 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55, oai n 0.36 | 0.42 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 298.7 | 400.4 | 608.5 | 782.5 | 212.6 | 292.3 | 436.3 | 579.8 | 26.94 | 27.32 | 23.03 | 23.36 | 21.01 | 21.38 | 18.11 | 18.43 | 25.53 | 27.99 | 32.04 | 33.27 | 3.034 | 2.92 | 3.141 | 3.084 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55 | 0.42 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 301.5 | 403.3 | 593.9 | 767.4 | 214.7 | 294.6 | 435.4 | 579.1 | 27.38 | 27.76 | 23.45 | 23.78 | 21.35 | 21.73 | 18.43 | 18.76 | 25.49 | 27.99 | 31.9 | 33.49 | 3.068 | 2.957 | 3.178 | 3.123 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| nand p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 294.9 | 396.5 | 636.3 | 775.3 | 222.9 | 304 | 460.8 | 607.1 | 26.69 | 27.07 | 22.81 | 23.13 | 20.85 | 21.23 | 17.96 | 18.29 | 27.67 | 28.16 | 32.31 | 33.49 | 2.993 | 2.824 | 3.086 | 2.967 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 336 | 437.9 | 688.8 | 862.8 | 223.9 | 304.6 | 461.5 | 607.1 | 27.3 | 27.66 | 23.33 | 23.67 | 21.24 | 21.62 | 18.31 | 18.64 | 26.96 | 28.13 | 37.8 | 34.06 | 2.929 | 2.818 | 3.014 | 2.959 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.65, n 0.36 | 0.36 | 0.65 | 0.36 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.36 | 0.55 | 0.36 | 0.55 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- nand p 0.65, n 0.36: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__ha_1: the strip needs 4.930 um = 11 sites, asked 9

Chosen: **cdl = p 0.55, nand n 0.36** (nand n 0.36, nand p 0.55, oai n 0.42, oai p 0.55, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) (no variant meets every constraint).
