# viafinger_hd__ha_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 10 sites; sky130_fd_sc_hd__ha_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nand n | nand p | oai n | oai p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 310.1 | 411.3 | 650.8 | 801.5 | 224.5 | 305 | 463.2 | 607.2 | 22.42 | 22.83 | 19.17 | 19.53 | 18.66 | 19.03 | 15.92 | 16.24 | 27.49 | 27.21 | 32.05 | 29.48 | 3.375 | 3.126 | 3.457 | 3.198 | 0.65 | 1 | - |
| cdl = p 0.55, nand n 0.36 | 0.36 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 300.3 | 402 | 592 | 765.6 | 215.4 | 295.4 | 444.7 | 589 | 27.29 | 27.67 | 23.41 | 23.74 | 21.38 | 21.76 | 18.49 | 18.82 | 25.52 | 27.95 | 31.9 | 33.49 | 3.057 | 3.031 | 3.171 | 3.216 | 0.65 | 1 | chosen, fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 330.3 | 432 | 675.1 | 848.8 | 233.5 | 315.4 | 490.9 | 639.4 | 26.73 | 27.12 | 22.83 | 23.17 | 20.89 | 21.27 | 18 | 18.33 | 29.15 | 28.3 | 37.8 | 34.06 | 2.913 | 2.818 | 2.992 | 2.961 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 322.9 | 424.6 | 680.5 | 854.7 | 229.8 | 311.5 | 494.9 | 643.2 | 26.04 | 26.43 | 22.2 | 22.54 | 20.43 | 20.81 | 17.57 | 17.9 | 29.22 | 28.26 | 37.94 | 33.84 | 2.81 | 2.717 | 2.879 | 2.853 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 290.7 | 392.3 | 639.1 | 776.7 | 221.2 | 302.2 | 470.2 | 616.7 | 26.17 | 26.54 | 22.35 | 22.68 | 20.54 | 20.92 | 17.69 | 18.02 | 27.74 | 28.11 | 32.41 | 33.27 | 2.949 | 2.86 | 3.042 | 3.02 | 0.65 | 1 | fails: mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 330.6 | 432.5 | 700.9 | 875.5 | 222.1 | 302.7 | 471.2 | 617 | 26.78 | 27.14 | 22.87 | 23.21 | 20.93 | 21.31 | 18.05 | 18.37 | 27.04 | 28.09 | 37.94 | 33.84 | 2.884 | 2.854 | 2.97 | 3.012 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 297.4 | 399.1 | 606.8 | 780.9 | 213.2 | 293.1 | 445.6 | 589.6 | 26.86 | 27.23 | 22.99 | 23.32 | 21.04 | 21.42 | 18.16 | 18.49 | 25.56 | 27.94 | 32.04 | 33.27 | 3.023 | 2.993 | 3.134 | 3.176 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55, oai n 0.36 | 0.42 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 300.3 | 402 | 613.3 | 787.5 | 214 | 293.9 | 440.5 | 584.3 | 27.11 | 27.49 | 23.2 | 23.53 | 21.17 | 21.54 | 18.27 | 18.6 | 25.53 | 27.99 | 32.04 | 33.27 | 3.092 | 3.057 | 3.211 | 3.245 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55 | 0.42 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 303.1 | 404.9 | 598.5 | 772.1 | 216.2 | 296.2 | 439.5 | 583.5 | 27.55 | 27.93 | 23.62 | 23.95 | 21.51 | 21.88 | 18.6 | 18.92 | 25.49 | 27.99 | 31.9 | 33.49 | 3.126 | 3.094 | 3.248 | 3.283 | 0.65 | 1 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| nand p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 296.5 | 398.2 | 647.3 | 787.4 | 224.5 | 305.7 | 465.4 | 612.1 | 26.86 | 27.23 | 22.98 | 23.31 | 21.01 | 21.39 | 18.13 | 18.45 | 27.67 | 28.16 | 32.31 | 33.49 | 3.052 | 2.961 | 3.156 | 3.128 | 0.65 | 1 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 337.9 | 439.8 | 694.4 | 868.5 | 225.5 | 306.2 | 465.9 | 611.8 | 27.47 | 27.83 | 23.5 | 23.84 | 21.4 | 21.78 | 18.48 | 18.81 | 26.96 | 28.13 | 37.8 | 34.06 | 2.987 | 2.955 | 3.084 | 3.119 | 0.65 | 1 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.65, n 0.36 | 0.36 | 0.65 | 0.36 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.36 | 0.55 | 0.36 | 0.55 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- nand p 0.65, n 0.36: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__ha_1: the strip needs 5.390 um = 12 sites, asked 10

Chosen: **cdl = p 0.55, nand n 0.36** (nand n 0.36, nand p 0.55, oai n 0.42, oai p 0.55, inv n 0.65, inv p 1); the hand CDL's sizing.

Unmet by the chosen: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) (no variant meets every constraint).
