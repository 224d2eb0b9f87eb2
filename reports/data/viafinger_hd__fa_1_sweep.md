# viafinger_hd__fa_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those whose worst and mean delays (tt and ss, both loads), mean energy per transition (tt and ss) and mean leakage are at most the kit's and whose largest input capacitance is at most 1.1x the kit's (ratio ours/kit rounded to 4 decimals), and whose output stage has at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it); of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant. p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean leakage tt (pW) | max input cap tt (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 348.4 | 439.9 | 1325 | 1503 | 783.5 | 953.4 | 23.15 | 19.62 | 36.62 | 7.592 | 0.65 | 1 | - |
| cdl = kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 563 | 666.2 | 347.8 | 439.6 | 1279 | 1458 | 778.5 | 948.6 | 22.98 | 19.44 | 36.62 | 7.155 | 0.65 | 1 | meets the rule |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 551.3 | 654.5 | 345.1 | 436.8 | 1249 | 1428 | 779.7 | 949.9 | 22.8 | 19.29 | 36.66 | 7.026 | 0.65 | 1 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 554.1 | 657 | 342.4 | 433.9 | 1296 | 1475 | 774.8 | 944.4 | 22.65 | 19.13 | 36.69 | 7.031 | 0.65 | 1 | fails: mean leakage tt (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 488.9 | 587.6 | 326.9 | 417.3 | 1139 | 1316 | 718.2 | 885.3 | 23.21 | 19.7 | 34.43 | 7.421 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 572.6 | 675.9 | 335.2 | 425.3 | 1304 | 1483 | 741.8 | 908.3 | 23.62 | 20.06 | 34.85 | 7.415 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 549 | 670.5 | 347.6 | 455 | 1243 | 1450 | 764.1 | 958.1 | 21.63 | 18.32 | 35.73 | 7.156 | 0.55 | 0.84 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 479.1 | 581 | 321.8 | 412 | 1100 | 1274 | 714.5 | 881 | 22.88 | 19.39 | 34.5 | 7.297 | 0.65 | 1 | meets the rule |
| carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 474.3 | 574.5 | 319.7 | 409.8 | 1100 | 1274 | 717.6 | 884.2 | 22.7 | 19.23 | 34.54 | 7.168 | 0.65 | 1 | chosen |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 483.4 | 585.5 | 307.3 | 395.8 | 1073 | 1248 | 681.9 | 845 | 23.34 | 19.84 | 32.77 | 7.427 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: **carry p 0.55, n 0.36** (carry n 0.36, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1); differs from the hand CDL (carry n 0.42, carry p 0.42, sum n 0.42): the cell and its CDL are to follow.
