# viafinger_hd__xor2_1

X = A^B as a NOR2 and an AOI21: nor = !(A|B), X = !(A&B | nor). Function X = (A&!B) | (!A&B); inputs A, B; drive 1; 7 sites (3.22 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__xor2_1 (7 sites).

(CellDef.notes: sites 7.)

![layout of viafinger_hd__xor2_1](img/viafinger_hd__xor2_1.png)

## Layout

5 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | B | 0.485 | cell edge |
| 2 | A | 0.420 | contacted |
| 3 | A | 0.475 | contacted |
| 4 | B | 0.940 | break |
| 5 | nor | 0.420 | contacted |

Pitches: 3 contacted, 0 uncontacted, 1 break. Sum of the pitches plus 0.480 um from the last gate to the right edge: 3.220 um; 7 sites = 3.22 um.

One site less (6 sites = 2.76 um) does not fit: the strip needs 3.195 um (5 gates, the p row's break 0.79 um, one W step of 0.055 um for the NOR pfets): 7 sites (3.22 um); 6 sites are 2.76 um. The p row breaks because the AOI21 pull-up with (A | B) at VPWR and the nor-gated pfet at X has four odd diffusion nodes (VPWR, y1p, nor, X). The other series order (nor-gated pfet at VPWR) has two (nor, y1p) and places in 2.62 um (6 sites), but it is a different cell on the bench: its y1p no longer sits between two off pfets in the A&B state (no stack effect: the two AOI pfets leak at the full supply) and it charges y1p in the arcs where nor toggles, the worst-energy arcs; and both of its unbroken column orders put X's p node between the two y1p nodes and beside a gate contact whose window is shut (contacted gaps on both sides), so X cannot pass from its p node to its n node between that contact and the next (0.46 um between their li1 with the next one at the far end of its window; an li1 track and its two spaces need 0.51 um). The kit's xor2_1 has the same NOR2 + AOI21 in 7 sites.

met1 inside the cell: 1 shape off the rails (in the LEF the pin's shapes where on a pin's net, else OBS), for these uses:

| met1 | reason |
|---|---|
| M0: nor, from its p node (left end) over its n node to its gate contact (column 4) | X rises from its n node (gap 4) to T2 between B's and nor's contacts and runs on T2 to its p node, so nor's contact is closed in by X in li1 (an li1 track from the left would cross X's rise); its riser runs down B's first gate, 0.2 um further from the cell edge than the p node's column (a riser over gap 1, beside A's gate, was tried: nor couples to A and the worst delay at ss grows 0.7 ps, past the kit's); with n 0.65 / p 1.00 the band holds one contact level and one li1 track under it and one over it, which A's and B's contacts and B's T2 take |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__xor2_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on the pfet model's W bin edges (0.84, 0.94, 1.00), and the NOR pfets inside the 0.94-1.00 um bin, where at L 0.15 the drive barely grows towards 1.00 um while the off-current keeps growing (compare the rows kit sizing and nor p 0.99 / 0.98 / 0.97). `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nor n | nor p | aoi n | aoi p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | 192.2 | 400 | 334.8 | 684.8 | 154.2 | 288.7 | 275.2 | 518.9 | 14.7 | 14.96 | 12.9 | 13.08 | 11.06 | 11.21 | 9.713 | 9.767 | 14.62 | 19.71 | 16.59 | 21.97 | 4.613 | 4.499 | 4.79 | 4.727 | - |
| cdl = nor p 0.98 (chosen) | 0.65 | 0.98 | 0.65 | 1 | 189.5 | 397.7 | 333.8 | 678.1 | 151.3 | 286.2 | 268.5 | 513.1 | 13.85 | 14.12 | 12.1 | 12.29 | 10.44 | 10.59 | 9.125 | 9.18 | 14.39 | 18.94 | 16.13 | 21.93 | 4.532 | 4.48 | 4.724 | 4.758 | chosen |
| kit sizing | 0.65 | 1 | 0.65 | 1 | 189.5 | 397.7 | 332.2 | 678.3 | 150.9 | 285.8 | 268 | 512.4 | 13.9 | 14.17 | 12.14 | 12.33 | 10.46 | 10.61 | 9.137 | 9.192 | 14.62 | 19 | 16.59 | 22.03 | 4.53 | 4.487 | 4.719 | 4.766 | fails: worst leakage ss (pW) |
| nor p 0.99 | 0.65 | 0.99 | 0.65 | 1 | 189.5 | 397.7 | 330.9 | 678.2 | 151.1 | 286 | 267.8 | 512.2 | 13.88 | 14.15 | 12.13 | 12.32 | 10.45 | 10.6 | 9.133 | 9.188 | 14.51 | 18.97 | 16.36 | 21.98 | 4.54 | 4.487 | 4.733 | 4.766 | fails: worst leakage ss (pW) |
| nor p 0.97 | 0.65 | 0.97 | 0.65 | 1 | 189.5 | 397.7 | 337.9 | 678.1 | 151.6 | 286.5 | 269.4 | 514.2 | 13.83 | 14.1 | 12.07 | 12.27 | 10.43 | 10.58 | 9.116 | 9.172 | 14.28 | 18.92 | 15.9 | 21.89 | 4.523 | 4.474 | 4.714 | 4.751 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.95 | 0.65 | 0.95 | 0.65 | 1 | 189.5 | 397.7 | 346.9 | 677.9 | 152.3 | 287.4 | 271.6 | 516.7 | 13.77 | 14.05 | 12.02 | 12.22 | 10.42 | 10.57 | 9.098 | 9.157 | 14.05 | 18.87 | 15.44 | 21.81 | 4.506 | 4.461 | 4.694 | 4.736 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.94 | 0.65 | 0.94 | 0.65 | 1 | 189.5 | 397.7 | 351.7 | 677.9 | 152.7 | 287.9 | 272.7 | 518 | 13.75 | 14.02 | 12 | 12.2 | 10.41 | 10.56 | 9.09 | 9.149 | 13.93 | 18.85 | 15.2 | 21.77 | 4.497 | 4.454 | 4.685 | 4.728 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.84 | 0.65 | 0.84 | 0.65 | 1 | 195.8 | 397.7 | 359.7 | 676.5 | 154.2 | 289.5 | 274.3 | 519.5 | 13.45 | 13.7 | 11.84 | 11.89 | 10.3 | 10.45 | 8.975 | 9.037 | 14.18 | 18.76 | 15.75 | 21.71 | 4.403 | 4.385 | 4.575 | 4.649 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps) |
| nor p 2 fingers | 0.65 | 1.96 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| nor n 0.55 | 0.55 | 1 | 0.65 | 1 | 189.8 | 398 | 333.6 | 690.3 | 153.3 | 288.1 | 270.1 | 514.4 | 13.71 | 13.97 | 11.96 | 12.16 | 10.38 | 10.53 | 9.06 | 9.113 | 14.6 | 18.74 | 16.59 | 22.03 | 4.424 | 4.37 | 4.615 | 4.647 | fails: worst delay @ 0.02 pF ss (ps), worst leakage ss (pW) |
| nor n 0.42 | 0.42 | 1 | 0.65 | 1 | 196.7 | 403.4 | 352.3 | 708.8 | 154.9 | 289.6 | 273.4 | 517.5 | 13.44 | 13.7 | 11.75 | 11.92 | 10.26 | 10.41 | 8.961 | 9.012 | 14.56 | 18.74 | 16.59 | 22.03 | 4.265 | 4.209 | 4.453 | 4.481 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst leakage ss (pW) |
| aoi n 0.55 | 0.65 | 1 | 0.55 | 1 | 190 | 391.4 | 341.1 | 665.8 | 155.2 | 299 | 272.8 | 531.8 | 13.49 | 13.73 | 11.78 | 11.94 | 10 | 10.13 | 8.738 | 8.781 | 14.57 | 18.4 | 16.46 | 21.25 | 4.425 | 4.417 | 4.619 | 4.69 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |
| aoi p 0.99 | 0.65 | 1 | 0.65 | 0.99 | 190.3 | 400 | 332.1 | 675.2 | 151.2 | 286.8 | 267.1 | 510.6 | 13.88 | 14.15 | 12.13 | 12.32 | 10.43 | 10.58 | 9.116 | 9.169 | 14.57 | 18.97 | 16.59 | 22.03 | 4.54 | 4.485 | 4.733 | 4.764 | fails: worst delay @ 0.02 pF tt (ps), worst leakage ss (pW), output pfet W |
| nor p 0.98, nor n 0.55 | 0.55 | 0.98 | 0.65 | 1 | 189.8 | 398 | 333.4 | 690.2 | 153.6 | 288.5 | 270.4 | 514.9 | 13.65 | 13.92 | 11.91 | 12.11 | 10.36 | 10.51 | 9.043 | 9.097 | 14.37 | 18.68 | 16.13 | 21.93 | 4.407 | 4.357 | 4.596 | 4.632 | fails: worst delay @ 0.02 pF ss (ps) |
| nor p 0.98, aoi p 0.99 | 0.65 | 0.98 | 0.65 | 0.99 | 190.3 | 400 | 333.4 | 675 | 151.6 | 287.3 | 267.5 | 511.1 | 13.83 | 14.1 | 12.08 | 12.27 | 10.42 | 10.56 | 9.099 | 9.153 | 14.34 | 18.92 | 16.13 | 21.93 | 4.522 | 4.472 | 4.713 | 4.749 | fails: worst delay @ 0.02 pF tt (ps), output pfet W |
| n 0.55 | 0.55 | 1 | 0.55 | 1 | 187.5 | 391.7 | 335.2 | 677.2 | 157.4 | 301.2 | 274.5 | 533.5 | 13.28 | 13.52 | 11.58 | 11.75 | 9.917 | 10.05 | 8.651 | 8.692 | 14.54 | 18.15 | 16.46 | 21.25 | 4.275 | 4.287 | 4.462 | 4.557 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |

Variants that do not fit:

- nor p 2 fingers: viafinger_hd__xor2_1: column 0: MN2 folds into 1 fingers, MP2 into 2; list them so both rows fold alike

Chosen: cdl = nor p 0.98 (nor n 0.65, nor p 0.98, aoi n 0.65, aoi p 1).

## Against sky130_fd_sc_hd__xor2_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__xor2_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 4 arcs: every input to every output under every sensitizing side-input vector (4 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 189.52 | 192.20 | 0.9861 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 397.68 | 399.99 | 0.9942 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 333.84 | 334.82 | 0.9971 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 678.13 | 684.77 | 0.9903 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 151.31 | 154.21 | 0.9812 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 286.22 | 288.69 | 0.9915 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 268.48 | 275.23 | 0.9755 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 513.06 | 518.85 | 0.9888 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 13.853 | 14.696 | 0.9427 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 14.124 | 14.956 | 0.9443 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 12.101 | 12.901 | 0.9380 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 12.294 | 13.077 | 0.9401 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 10.444 | 11.060 | 0.9443 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 10.593 | 11.208 | 0.9451 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 9.125 | 9.713 | 0.9395 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 9.180 | 9.767 | 0.9399 | ratio <= 1 | met |
| mean leakage (pW) | tt | 14.393 | 14.623 | 0.9842 | ratio <= 1 | met |
| mean leakage (pW) | ss | 18.941 | 19.708 | 0.9611 | ratio <= 1 | met |
| worst leakage (pW) | tt | 16.130 | 16.593 | 0.9721 | ratio <= 1 | met |
| worst leakage (pW) | ss | 21.930 | 21.973 | 0.9981 | ratio <= 1 | met |
| input cap A (fF) | tt | 4.5317 | 4.6128 | 0.9824 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 4.4800 | 4.4989 | 0.9958 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 4.7236 | 4.7899 | 0.9862 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 4.7583 | 4.7267 | 1.0067 | ratio <= 1.1 | met |
| max_capacitance X (pF) | tt | 0.0767 | 0.0765 | 1.0026 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 7 | 7 | 1.0000 | 7 | 7 | 1.0000 |
| nfet W total (um) | 3.25 | 3.25 | 1.0000 | 3.25 | 3.25 | 1.0000 |
| pfet W total (um) | 4.96 | 5.00 | 0.9920 | 4.96 | 5.00 | 0.9920 |
| A->X positive_unate cell_rise @ 0.005 pF (ps) | 165.76 | 173.71 | 0.9543 | 296.97 | 313.49 | 0.9473 |
| A->X positive_unate cell_rise @ 0.02 pF (ps) | 375.21 | 383.09 | 0.9794 | 660.70 | 676.93 | 0.9760 |
| A->X positive_unate cell_fall @ 0.005 pF (ps) | 183.07 | 182.69 | 1.0020 | 333.84 | 334.82 | 0.9971 |
| A->X positive_unate cell_fall @ 0.02 pF (ps) | 237.06 | 235.48 | 1.0067 | 433.66 | 432.16 | 1.0035 |
| A->X positive_unate rise_transition @ 0.005 pF (ps) | 130.49 | 139.91 | 0.9327 | 230.32 | 249.36 | 0.9237 |
| A->X positive_unate rise_transition @ 0.02 pF (ps) | 410.00 | 419.40 | 0.9776 | 709.53 | 728.52 | 0.9739 |
| A->X positive_unate fall_transition @ 0.005 pF (ps) | 42.36 | 43.74 | 0.9686 | 81.65 | 85.04 | 0.9602 |
| A->X positive_unate fall_transition @ 0.02 pF (ps) | 94.72 | 95.75 | 0.9893 | 181.70 | 184.26 | 0.9861 |
| A->X positive_unate rise_energy @ 0.005 pF (fJ) | 13.552 | 15.009 | 0.9029 | 11.551 | 12.952 | 0.8919 |
| A->X positive_unate rise_energy @ 0.02 pF (fJ) | 38.226 | 39.675 | 0.9635 | 30.989 | 32.375 | 0.9572 |
| A->X positive_unate fall_energy @ 0.005 pF (fJ) | 14.154 | 14.383 | 0.9841 | 12.652 | 12.850 | 0.9846 |
| A->X positive_unate fall_energy @ 0.02 pF (fJ) | -9.978 | -9.762 | 1.0221 | -6.401 | -6.221 | 1.0289 |
| A->X positive_unate cycle_energy @ 0.005 pF (fJ) | 27.706 | 29.392 | 0.9427 | 24.203 | 25.801 | 0.9380 |
| A->X positive_unate cycle_energy @ 0.02 pF (fJ) | 28.247 | 29.912 | 0.9443 | 24.588 | 26.154 | 0.9401 |
| A->X negative_unate cell_rise @ 0.005 pF (ps) | 189.52 | 192.20 | 0.9861 | 309.30 | 315.58 | 0.9801 |
| A->X negative_unate cell_rise @ 0.02 pF (ps) | 397.68 | 399.99 | 0.9942 | 671.79 | 677.03 | 0.9923 |
| A->X negative_unate cell_fall @ 0.005 pF (ps) | 80.97 | 81.52 | 0.9932 | 156.83 | 158.69 | 0.9883 |
| A->X negative_unate cell_fall @ 0.02 pF (ps) | 150.04 | 150.53 | 0.9968 | 312.30 | 314.02 | 0.9945 |
| A->X negative_unate rise_transition @ 0.005 pF (ps) | 149.22 | 154.70 | 0.9646 | 259.50 | 271.62 | 0.9554 |
| A->X negative_unate rise_transition @ 0.02 pF (ps) | 429.49 | 434.73 | 0.9880 | 740.37 | 751.95 | 0.9846 |
| A->X negative_unate fall_transition @ 0.005 pF (ps) | 50.79 | 53.82 | 0.9437 | 112.05 | 120.10 | 0.9330 |
| A->X negative_unate fall_transition @ 0.02 pF (ps) | 135.56 | 138.55 | 0.9784 | 313.31 | 321.32 | 0.9750 |
| A->X negative_unate rise_energy @ 0.005 pF (fJ) | 25.910 | 26.525 | 0.9768 | 21.386 | 22.035 | 0.9706 |
| A->X negative_unate rise_energy @ 0.02 pF (fJ) | 50.346 | 50.961 | 0.9879 | 40.638 | 41.292 | 0.9842 |
| A->X negative_unate fall_energy @ 0.005 pF (fJ) | -9.806 | -9.523 | 1.0298 | -7.693 | -7.459 | 1.0315 |
| A->X negative_unate fall_energy @ 0.02 pF (fJ) | -34.017 | -33.740 | 1.0082 | -26.856 | -26.625 | 1.0087 |
| A->X negative_unate cycle_energy @ 0.005 pF (fJ) | 16.104 | 17.002 | 0.9472 | 13.693 | 14.576 | 0.9394 |
| A->X negative_unate cycle_energy @ 0.02 pF (fJ) | 16.328 | 17.220 | 0.9482 | 13.782 | 14.667 | 0.9397 |
| B->X positive_unate cell_rise @ 0.005 pF (ps) | 176.04 | 179.07 | 0.9831 | 321.16 | 328.35 | 0.9781 |
| B->X positive_unate cell_rise @ 0.02 pF (ps) | 382.83 | 385.72 | 0.9925 | 678.13 | 684.77 | 0.9903 |
| B->X positive_unate cell_fall @ 0.005 pF (ps) | 169.12 | 169.31 | 0.9989 | 309.61 | 311.20 | 0.9949 |
| B->X positive_unate cell_fall @ 0.02 pF (ps) | 222.89 | 221.95 | 1.0042 | 408.87 | 408.17 | 1.0017 |
| B->X positive_unate rise_transition @ 0.005 pF (ps) | 149.19 | 154.66 | 0.9646 | 259.49 | 271.61 | 0.9554 |
| B->X positive_unate rise_transition @ 0.02 pF (ps) | 429.49 | 434.73 | 0.9880 | 740.37 | 751.95 | 0.9846 |
| B->X positive_unate fall_transition @ 0.005 pF (ps) | 42.64 | 43.96 | 0.9698 | 82.08 | 85.39 | 0.9613 |
| B->X positive_unate fall_transition @ 0.02 pF (ps) | 95.01 | 95.97 | 0.9900 | 182.27 | 184.66 | 0.9870 |
| B->X positive_unate rise_energy @ 0.005 pF (fJ) | 14.176 | 14.807 | 0.9574 | 12.122 | 12.823 | 0.9454 |
| B->X positive_unate rise_energy @ 0.02 pF (fJ) | 38.435 | 39.094 | 0.9831 | 31.063 | 31.793 | 0.9770 |
| B->X positive_unate fall_energy @ 0.005 pF (fJ) | 13.035 | 13.091 | 0.9958 | 11.925 | 11.933 | 0.9994 |
| B->X positive_unate fall_energy @ 0.02 pF (fJ) | -11.329 | -11.222 | 1.0095 | -7.359 | -7.302 | 1.0078 |
| B->X positive_unate cycle_energy @ 0.005 pF (fJ) | 27.211 | 27.898 | 0.9754 | 24.048 | 24.755 | 0.9714 |
| B->X positive_unate cycle_energy @ 0.02 pF (fJ) | 27.105 | 27.871 | 0.9725 | 23.704 | 24.491 | 0.9679 |
| B->X negative_unate cell_rise @ 0.005 pF (ps) | 167.07 | 174.09 | 0.9597 | 272.68 | 286.75 | 0.9509 |
| B->X negative_unate cell_rise @ 0.02 pF (ps) | 376.45 | 383.15 | 0.9825 | 635.90 | 649.26 | 0.9794 |
| B->X negative_unate cell_fall @ 0.005 pF (ps) | 78.96 | 81.09 | 0.9737 | 147.43 | 152.95 | 0.9639 |
| B->X negative_unate cell_fall @ 0.02 pF (ps) | 147.64 | 149.59 | 0.9869 | 303.16 | 308.47 | 0.9828 |
| B->X negative_unate rise_transition @ 0.005 pF (ps) | 130.40 | 139.81 | 0.9327 | 229.92 | 248.94 | 0.9236 |
| B->X negative_unate rise_transition @ 0.02 pF (ps) | 409.88 | 419.28 | 0.9776 | 709.13 | 728.12 | 0.9739 |
| B->X negative_unate fall_transition @ 0.005 pF (ps) | 53.62 | 56.24 | 0.9534 | 112.02 | 120.06 | 0.9330 |
| B->X negative_unate fall_transition @ 0.02 pF (ps) | 135.53 | 138.50 | 0.9785 | 313.31 | 321.32 | 0.9751 |
| B->X negative_unate rise_energy @ 0.005 pF (fJ) | 20.748 | 22.023 | 0.9421 | 17.506 | 18.684 | 0.9369 |
| B->X negative_unate rise_energy @ 0.02 pF (fJ) | 45.438 | 46.675 | 0.9735 | 36.947 | 38.087 | 0.9701 |
| B->X negative_unate fall_energy @ 0.005 pF (fJ) | -8.218 | -7.837 | 1.0487 | -6.452 | -6.117 | 1.0547 |
| B->X negative_unate fall_energy @ 0.02 pF (fJ) | -32.374 | -32.015 | 1.0112 | -25.580 | -25.258 | 1.0127 |
| B->X negative_unate cycle_energy @ 0.005 pF (fJ) | 12.529 | 14.186 | 0.8832 | 11.054 | 12.567 | 0.8796 |
| B->X negative_unate cycle_energy @ 0.02 pF (fJ) | 13.064 | 14.660 | 0.8911 | 11.367 | 12.828 | 0.8861 |
| leakage A=0 B=0 (pW) | 11.568 | 11.568 | 1.0000 | 14.067 | 14.210 | 0.9899 |
| leakage A=0 B=1 (pW) | 16.130 | 16.593 | 0.9721 | 21.930 | 21.973 | 0.9981 |
| leakage A=1 B=0 (pW) | 15.029 | 15.020 | 1.0006 | 18.620 | 21.261 | 0.8758 |
| leakage A=1 B=1 (pW) | 14.845 | 15.312 | 0.9695 | 21.146 | 21.389 | 0.9886 |

Largest |ours / kit - 1|: tt: delays and transitions 6.7 %, cycle energy 11.7 %, input cap 1.8 %, leakage 3.1 %; ss: delays and transitions 7.6 %, cycle energy 12.0 %, input cap 1.4 %, leakage 12.4 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__xor2_1.cdl): match.
<!-- inputs 88f7034d74bf18fb -->
