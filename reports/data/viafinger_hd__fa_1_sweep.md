# viafinger_hd__fa_1: sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 16 sites; sky130_fd_sc_hd__fa_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those whose worst and mean delays (tt and ss, both loads), mean energy per transition (tt and ss) and mean leakage are at most the kit's and whose largest input capacitance is at most 1.1x the kit's (ratio ours/kit rounded to 4 decimals), and whose output stage has at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it); of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant. p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | carry n | carry p | sum n | sum p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean leakage tt (pW) | max input cap tt (fF) | output nfet W (um) | output pfet W (um) | rule |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 581.9 | 685 | 348.4 | 439.9 | 1325 | 1503 | 783.5 | 953.4 | 23.15 | 19.62 | 36.62 | 7.592 | 0.65 | 1 | - |
| cdl = carry p 0.55, sum n 0.36 | 0.42 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 485.2 | 587.7 | 322.2 | 412.4 | 1100 | 1274 | 715.8 | 882.4 | 22.94 | 19.45 | 34.5 | 7.275 | 0.65 | 1 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 567.2 | 669.8 | 348.2 | 440 | 1285 | 1460 | 779.7 | 950 | 23.03 | 19.5 | 36.62 | 7.139 | 0.65 | 1 | fails: mean delay @ 0.02 pF tt (ps) |
| carry n 0.36 | 0.36 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 558.3 | 660.9 | 345.5 | 437.2 | 1255 | 1430 | 780.9 | 951.2 | 22.86 | 19.34 | 36.66 | 7.008 | 0.65 | 1 | fails: mean leakage tt (pW) |
| sum n 0.36 | 0.42 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 559.8 | 662.4 | 342.8 | 434.3 | 1305 | 1481 | 776.1 | 945.7 | 22.7 | 19.18 | 36.69 | 7.012 | 0.65 | 1 | fails: mean leakage tt (pW) |
| carry n 0.50 | 0.5 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 490.9 | 593.5 | 327.3 | 417.8 | 1139 | 1316 | 719.4 | 886.6 | 23.28 | 19.76 | 34.43 | 7.402 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| sum p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 581.7 | 684.6 | 335.5 | 425.7 | 1318 | 1494 | 742.8 | 909.4 | 23.68 | 20.12 | 34.85 | 7.41 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |
| carry p 0.65 | 0.42 | 0.65 | 0.42 | 0.42 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 0.55/0.84 | 0.42 | 0.42 | 0.42 | 0.42 | 0.55 | 0.84 | 554.1 | 675.3 | 348.2 | 455.7 | 1248 | 1453 | 765.7 | 959.9 | 21.71 | 18.38 | 35.73 | 7.147 | 0.55 | 0.84 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W, output pfet W |
| inv 2 fingers | 0.42 | 0.42 | 0.42 | 0.42 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| carry p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 478.3 | 580.7 | 320.1 | 410.3 | 1100 | 1274 | 718.8 | 885.6 | 22.77 | 19.29 | 34.54 | 7.141 | 0.65 | 1 | meets the rule |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 490.8 | 593.5 | 307.7 | 396.2 | 1086 | 1263 | 683 | 846.2 | 23.41 | 19.9 | 32.77 | 7.407 | 0.65 | 1 | fails: mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ) |

Variants that do not fit:

- carry n 0.50: Magic DRC in context: 12 errors Local interconnect spacing < 34 (li.3) x12
- carry p 0.65: Magic DRC in context: 54 errors poly contact spacing to diffusion < 38 (licon.14) x5; Local interconnect spacing < 34 (li.3) x32; poly contact spacing to P-diffusion < 47 (licon.9 + psdm.5a) x5; Core local interconnect spacing < 28 (li.c2) x8; poly spacing to Diffusion < 15 (poly.4) x4
- inv 2 fingers: viafinger_hd__fa_1: the strip needs 7.870 um = 18 sites, asked 16

Chosen: **cdl = carry p 0.55, sum n 0.36** (carry n 0.42, carry p 0.55, sum n 0.36, sum p 0.42, inv n 0.65, inv p 1); the hand CDL's sizing.
