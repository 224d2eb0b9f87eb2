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

met1 inside the cell: 2 shapes off the rails (each OBS in the LEF), for these uses:

| met1 | reason |
|---|---|
| M0: nor, from its p node (left end) over its n node to its gate contact (column 4) | X rises from its n node (gap 4) to T2 between B's and nor's contacts and runs on T2 to its p node, so nor's contact is closed in by X in li1; the p node at the left end joins over B's first contact, where an li1 strap at the cell edge would keep li.space to that contact only with no W step in the row (the NOR pfets' W needs one) |
| Rph: y1p, its two p nodes (the left strip's end, gap 4) | the supply contact at the break's right end sits between them with its li1 down the whole node (the generator contacts a break end as a signal node), and B's T2 runs under it |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 7 sites; sky130_fd_sc_hd__xor2_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on the pfet model's W bin edges (0.84, 0.94, 1.00), and the NOR pfets inside the 0.94-1.00 um bin, where at L 0.15 the drive barely grows towards 1.00 um while the off-current keeps growing (compare the rows kit sizing and nor p 0.99 / 0.98 / 0.97). `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nor n | nor p | aoi n | aoi p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | 192.2 | 400 | 334.8 | 684.8 | 154.2 | 288.7 | 275.2 | 518.9 | 14.7 | 14.96 | 12.9 | 13.08 | 11.06 | 11.21 | 9.713 | 9.767 | 14.62 | 19.71 | 16.59 | 21.97 | 4.613 | 4.499 | 4.79 | 4.727 | - |
| cdl = nor p 0.98 (chosen) | 0.65 | 0.98 | 0.65 | 1 | 190.6 | 398.8 | 334.3 | 678.3 | 151.6 | 286.6 | 269.1 | 513.7 | 13.88 | 14.15 | 12.12 | 12.32 | 10.51 | 10.66 | 9.187 | 9.244 | 14.39 | 18.94 | 16.13 | 21.93 | 4.532 | 4.455 | 4.723 | 4.731 | chosen |
| kit sizing | 0.65 | 1 | 0.65 | 1 | 190.6 | 398.8 | 332.6 | 678.4 | 151.3 | 286.1 | 268.6 | 513.1 | 13.92 | 14.19 | 12.17 | 12.36 | 10.53 | 10.68 | 9.199 | 9.256 | 14.62 | 19 | 16.59 | 22.03 | 4.53 | 4.462 | 4.719 | 4.738 | fails: worst leakage ss (pW) |
| nor p 0.99 | 0.65 | 0.99 | 0.65 | 1 | 190.6 | 398.8 | 331.3 | 678.4 | 151.4 | 286.3 | 268.3 | 512.9 | 13.91 | 14.18 | 12.15 | 12.34 | 10.52 | 10.67 | 9.195 | 9.252 | 14.51 | 18.97 | 16.36 | 21.98 | 4.54 | 4.461 | 4.733 | 4.738 | fails: worst leakage ss (pW) |
| nor p 0.97 | 0.65 | 0.97 | 0.65 | 1 | 190.6 | 398.8 | 338.3 | 678.2 | 151.9 | 286.9 | 270 | 514.9 | 13.85 | 14.13 | 12.1 | 12.29 | 10.5 | 10.65 | 9.178 | 9.236 | 14.28 | 18.92 | 15.9 | 21.89 | 4.523 | 4.448 | 4.714 | 4.723 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.95 | 0.65 | 0.95 | 0.65 | 1 | 190.6 | 398.8 | 347.4 | 678.1 | 152.6 | 287.7 | 272.2 | 517.3 | 13.8 | 14.08 | 12.05 | 12.25 | 10.49 | 10.64 | 9.161 | 9.221 | 14.05 | 18.87 | 15.44 | 21.81 | 4.506 | 4.435 | 4.694 | 4.708 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.94 | 0.65 | 0.94 | 0.65 | 1 | 190.6 | 398.8 | 352.2 | 678 | 153 | 288.2 | 273.3 | 518.6 | 13.77 | 14.05 | 12.02 | 12.22 | 10.48 | 10.63 | 9.152 | 9.213 | 13.93 | 18.85 | 15.2 | 21.77 | 4.497 | 4.429 | 4.685 | 4.701 | fails: worst delay @ 0.005 pF ss (ps) |
| nor p 0.84 | 0.65 | 0.84 | 0.65 | 1 | 196 | 398.8 | 360.2 | 676.6 | 154.5 | 289.9 | 274.9 | 520.2 | 13.48 | 13.73 | 11.87 | 11.91 | 10.36 | 10.52 | 9.037 | 9.101 | 14.18 | 18.76 | 15.75 | 21.71 | 4.403 | 4.36 | 4.575 | 4.621 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps) |
| nor p 2 fingers | 0.65 | 1.96 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| nor n 0.55 | 0.55 | 1 | 0.65 | 1 | 190.9 | 399.1 | 333.8 | 690.5 | 153.6 | 288.4 | 270.7 | 515.1 | 13.73 | 14 | 11.99 | 12.18 | 10.45 | 10.6 | 9.123 | 9.178 | 14.6 | 18.74 | 16.59 | 22.03 | 4.424 | 4.345 | 4.615 | 4.62 | fails: worst delay @ 0.02 pF ss (ps), worst leakage ss (pW) |
| nor n 0.42 | 0.42 | 1 | 0.65 | 1 | 196.9 | 403.6 | 352.5 | 709 | 155.2 | 289.9 | 274 | 518.2 | 13.47 | 13.73 | 11.79 | 11.94 | 10.33 | 10.48 | 9.024 | 9.077 | 14.56 | 18.74 | 16.59 | 22.03 | 4.266 | 4.185 | 4.452 | 4.455 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), worst leakage ss (pW) |
| aoi n 0.55 | 0.65 | 1 | 0.55 | 1 | 190.3 | 392.5 | 341.5 | 666 | 155.5 | 299.4 | 273.4 | 532.6 | 13.51 | 13.76 | 11.8 | 11.97 | 10.07 | 10.2 | 8.801 | 8.845 | 14.57 | 18.4 | 16.46 | 21.25 | 4.425 | 4.392 | 4.619 | 4.662 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |
| aoi p 0.99 | 0.65 | 1 | 0.65 | 0.99 | 191.4 | 401.1 | 332.5 | 675.3 | 151.6 | 287.2 | 267.7 | 511.2 | 13.91 | 14.18 | 12.15 | 12.34 | 10.5 | 10.65 | 9.178 | 9.233 | 14.57 | 18.97 | 16.59 | 22.03 | 4.54 | 4.459 | 4.733 | 4.735 | fails: worst delay @ 0.02 pF tt (ps), worst leakage ss (pW), output pfet W |
| nor p 0.98, nor n 0.55 | 0.55 | 0.98 | 0.65 | 1 | 190.9 | 399.1 | 333.6 | 690.3 | 153.9 | 288.8 | 271 | 515.6 | 13.68 | 13.95 | 11.94 | 12.13 | 10.43 | 10.58 | 9.106 | 9.161 | 14.37 | 18.68 | 16.13 | 21.93 | 4.407 | 4.332 | 4.596 | 4.605 | fails: worst delay @ 0.02 pF ss (ps), mean delay @ 0.02 pF tt (ps) |
| nor p 0.98, aoi p 0.99 | 0.65 | 0.98 | 0.65 | 0.99 | 191.4 | 401.1 | 333.8 | 675.2 | 151.9 | 287.6 | 268.1 | 511.8 | 13.86 | 14.13 | 12.1 | 12.29 | 10.49 | 10.63 | 9.161 | 9.216 | 14.34 | 18.92 | 16.13 | 21.93 | 4.522 | 4.446 | 4.713 | 4.72 | fails: worst delay @ 0.02 pF tt (ps), output pfet W |
| n 0.55 | 0.55 | 1 | 0.55 | 1 | 187.8 | 392.9 | 335.7 | 677.4 | 157.7 | 301.5 | 275.2 | 534.3 | 13.31 | 13.55 | 11.6 | 11.77 | 9.986 | 10.12 | 8.714 | 8.756 | 14.54 | 18.15 | 16.46 | 21.25 | 4.275 | 4.262 | 4.461 | 4.53 | fails: worst delay @ 0.005 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.02 pF ss (ps), output nfet W |

Variants that do not fit:

- nor p 2 fingers: viafinger_hd__xor2_1: column 0: MN2 folds into 1 fingers, MP2 into 2; list them so both rows fold alike

Chosen: cdl = nor p 0.98 (nor n 0.65, nor p 0.98, aoi n 0.65, aoi p 1).

## Against sky130_fd_sc_hd__xor2_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__xor2_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 4 arcs: every input to every output under every sensitizing side-input vector (4 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 190.63 | 192.20 | 0.9918 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 398.79 | 399.99 | 0.9970 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 334.27 | 334.82 | 0.9984 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 678.29 | 684.77 | 0.9905 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 151.63 | 154.21 | 0.9833 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 286.57 | 288.69 | 0.9927 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 269.06 | 275.23 | 0.9776 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 513.74 | 518.85 | 0.9902 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 13.881 | 14.696 | 0.9445 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 14.152 | 14.957 | 0.9462 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 12.125 | 12.900 | 0.9399 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 12.318 | 13.077 | 0.9420 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 10.512 | 11.060 | 0.9505 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 10.663 | 11.208 | 0.9514 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 9.187 | 9.712 | 0.9459 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 9.244 | 9.767 | 0.9464 | ratio <= 1 | met |
| mean leakage (pW) | tt | 14.393 | 14.623 | 0.9842 | ratio <= 1 | met |
| mean leakage (pW) | ss | 18.941 | 19.708 | 0.9611 | ratio <= 1 | met |
| worst leakage (pW) | tt | 16.130 | 16.593 | 0.9721 | ratio <= 1 | met |
| worst leakage (pW) | ss | 21.930 | 21.973 | 0.9981 | ratio <= 1 | met |
| input cap A (fF) | tt | 4.5317 | 4.6127 | 0.9824 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 4.4550 | 4.4994 | 0.9901 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 4.7231 | 4.7897 | 0.9861 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 4.7301 | 4.7265 | 1.0007 | ratio <= 1.1 | met |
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
| A->X positive_unate cell_rise @ 0.005 pF (ps) | 165.80 | 173.71 | 0.9545 | 297.02 | 313.49 | 0.9475 |
| A->X positive_unate cell_rise @ 0.02 pF (ps) | 375.26 | 383.09 | 0.9796 | 660.75 | 676.93 | 0.9761 |
| A->X positive_unate cell_fall @ 0.005 pF (ps) | 183.28 | 182.69 | 1.0032 | 334.27 | 334.82 | 0.9984 |
| A->X positive_unate cell_fall @ 0.02 pF (ps) | 237.30 | 235.48 | 1.0077 | 434.15 | 432.16 | 1.0046 |
| A->X positive_unate rise_transition @ 0.005 pF (ps) | 130.65 | 139.91 | 0.9338 | 230.64 | 249.36 | 0.9250 |
| A->X positive_unate rise_transition @ 0.02 pF (ps) | 410.20 | 419.41 | 0.9781 | 709.92 | 728.52 | 0.9745 |
| A->X positive_unate fall_transition @ 0.005 pF (ps) | 42.42 | 43.75 | 0.9695 | 81.77 | 85.04 | 0.9616 |
| A->X positive_unate fall_transition @ 0.02 pF (ps) | 94.78 | 95.76 | 0.9898 | 181.81 | 184.26 | 0.9867 |
| A->X positive_unate rise_energy @ 0.005 pF (fJ) | 13.536 | 15.010 | 0.9019 | 11.537 | 12.952 | 0.8908 |
| A->X positive_unate rise_energy @ 0.02 pF (fJ) | 38.209 | 39.675 | 0.9631 | 30.975 | 32.375 | 0.9568 |
| A->X positive_unate fall_energy @ 0.005 pF (fJ) | 14.226 | 14.383 | 0.9891 | 12.712 | 12.849 | 0.9894 |
| A->X positive_unate fall_energy @ 0.02 pF (fJ) | -9.905 | -9.762 | 1.0147 | -6.340 | -6.222 | 1.0189 |
| A->X positive_unate cycle_energy @ 0.005 pF (fJ) | 27.762 | 29.393 | 0.9445 | 24.250 | 25.801 | 0.9399 |
| A->X positive_unate cycle_energy @ 0.02 pF (fJ) | 28.305 | 29.914 | 0.9462 | 24.635 | 26.153 | 0.9420 |
| A->X negative_unate cell_rise @ 0.005 pF (ps) | 190.63 | 192.20 | 0.9918 | 311.25 | 315.58 | 0.9863 |
| A->X negative_unate cell_rise @ 0.02 pF (ps) | 398.79 | 399.99 | 0.9970 | 673.73 | 677.03 | 0.9951 |
| A->X negative_unate cell_fall @ 0.005 pF (ps) | 81.26 | 81.52 | 0.9967 | 157.66 | 158.69 | 0.9936 |
| A->X negative_unate cell_fall @ 0.02 pF (ps) | 150.44 | 150.53 | 0.9994 | 313.46 | 314.02 | 0.9982 |
| A->X negative_unate rise_transition @ 0.005 pF (ps) | 149.40 | 154.69 | 0.9658 | 259.85 | 271.62 | 0.9567 |
| A->X negative_unate rise_transition @ 0.02 pF (ps) | 429.70 | 434.73 | 0.9884 | 740.76 | 751.95 | 0.9851 |
| A->X negative_unate fall_transition @ 0.005 pF (ps) | 51.06 | 53.82 | 0.9488 | 113.00 | 120.11 | 0.9408 |
| A->X negative_unate fall_transition @ 0.02 pF (ps) | 135.93 | 138.55 | 0.9811 | 314.28 | 321.32 | 0.9781 |
| A->X negative_unate rise_energy @ 0.005 pF (fJ) | 25.908 | 26.525 | 0.9767 | 21.381 | 22.035 | 0.9703 |
| A->X negative_unate rise_energy @ 0.02 pF (fJ) | 50.343 | 50.961 | 0.9879 | 40.633 | 41.291 | 0.9841 |
| A->X negative_unate fall_energy @ 0.005 pF (fJ) | -9.539 | -9.522 | 1.0017 | -7.444 | -7.458 | 0.9980 |
| A->X negative_unate fall_energy @ 0.02 pF (fJ) | -33.752 | -33.740 | 1.0004 | -26.608 | -26.625 | 0.9994 |
| A->X negative_unate cycle_energy @ 0.005 pF (fJ) | 16.369 | 17.002 | 0.9627 | 13.938 | 14.576 | 0.9562 |
| A->X negative_unate cycle_energy @ 0.02 pF (fJ) | 16.591 | 17.221 | 0.9635 | 14.025 | 14.667 | 0.9563 |
| B->X positive_unate cell_rise @ 0.005 pF (ps) | 176.27 | 179.07 | 0.9844 | 321.33 | 328.35 | 0.9786 |
| B->X positive_unate cell_rise @ 0.02 pF (ps) | 383.05 | 385.72 | 0.9931 | 678.29 | 684.77 | 0.9905 |
| B->X positive_unate cell_fall @ 0.005 pF (ps) | 169.37 | 169.31 | 1.0004 | 310.07 | 311.20 | 0.9964 |
| B->X positive_unate cell_fall @ 0.02 pF (ps) | 223.20 | 221.95 | 1.0056 | 409.44 | 408.17 | 1.0031 |
| B->X positive_unate rise_transition @ 0.005 pF (ps) | 149.36 | 154.66 | 0.9657 | 259.83 | 271.61 | 0.9567 |
| B->X positive_unate rise_transition @ 0.02 pF (ps) | 429.70 | 434.73 | 0.9884 | 740.76 | 751.95 | 0.9851 |
| B->X positive_unate fall_transition @ 0.005 pF (ps) | 42.68 | 43.97 | 0.9707 | 82.17 | 85.39 | 0.9623 |
| B->X positive_unate fall_transition @ 0.02 pF (ps) | 95.05 | 95.97 | 0.9904 | 182.34 | 184.67 | 0.9874 |
| B->X positive_unate rise_energy @ 0.005 pF (fJ) | 14.203 | 14.805 | 0.9593 | 12.141 | 12.823 | 0.9468 |
| B->X positive_unate rise_energy @ 0.02 pF (fJ) | 38.461 | 39.092 | 0.9839 | 31.081 | 31.793 | 0.9776 |
| B->X positive_unate fall_energy @ 0.005 pF (fJ) | 13.079 | 13.091 | 0.9990 | 11.965 | 11.932 | 1.0028 |
| B->X positive_unate fall_energy @ 0.02 pF (fJ) | -11.264 | -11.222 | 1.0038 | -7.300 | -7.303 | 0.9995 |
| B->X positive_unate cycle_energy @ 0.005 pF (fJ) | 27.281 | 27.896 | 0.9780 | 24.106 | 24.755 | 0.9738 |
| B->X positive_unate cycle_energy @ 0.02 pF (fJ) | 27.197 | 27.870 | 0.9758 | 23.782 | 24.490 | 0.9711 |
| B->X negative_unate cell_rise @ 0.005 pF (ps) | 167.42 | 174.09 | 0.9617 | 273.38 | 286.75 | 0.9534 |
| B->X negative_unate cell_rise @ 0.02 pF (ps) | 376.80 | 383.15 | 0.9834 | 636.60 | 649.26 | 0.9805 |
| B->X negative_unate cell_fall @ 0.005 pF (ps) | 79.01 | 81.08 | 0.9744 | 147.52 | 152.95 | 0.9644 |
| B->X negative_unate cell_fall @ 0.02 pF (ps) | 147.73 | 149.59 | 0.9876 | 303.53 | 308.47 | 0.9840 |
| B->X negative_unate rise_transition @ 0.005 pF (ps) | 130.58 | 139.81 | 0.9340 | 230.25 | 248.94 | 0.9249 |
| B->X negative_unate rise_transition @ 0.02 pF (ps) | 410.08 | 419.28 | 0.9780 | 709.51 | 728.12 | 0.9744 |
| B->X negative_unate fall_transition @ 0.005 pF (ps) | 53.86 | 56.24 | 0.9578 | 112.90 | 120.06 | 0.9404 |
| B->X negative_unate fall_transition @ 0.02 pF (ps) | 135.87 | 138.51 | 0.9810 | 314.28 | 321.32 | 0.9781 |
| B->X negative_unate rise_energy @ 0.005 pF (fJ) | 20.703 | 22.024 | 0.9400 | 17.470 | 18.684 | 0.9350 |
| B->X negative_unate rise_energy @ 0.02 pF (fJ) | 45.393 | 46.675 | 0.9725 | 36.911 | 38.087 | 0.9691 |
| B->X negative_unate fall_energy @ 0.005 pF (fJ) | -8.018 | -7.837 | 1.0230 | -6.270 | -6.117 | 1.0251 |
| B->X negative_unate fall_energy @ 0.02 pF (fJ) | -32.182 | -32.015 | 1.0052 | -25.404 | -25.258 | 1.0058 |
| B->X negative_unate cycle_energy @ 0.005 pF (fJ) | 12.686 | 14.186 | 0.8942 | 11.200 | 12.567 | 0.8912 |
| B->X negative_unate cycle_energy @ 0.02 pF (fJ) | 13.211 | 14.660 | 0.9012 | 11.507 | 12.828 | 0.8970 |
| leakage A=0 B=0 (pW) | 11.568 | 11.568 | 1.0000 | 14.067 | 14.210 | 0.9899 |
| leakage A=0 B=1 (pW) | 16.130 | 16.593 | 0.9721 | 21.930 | 21.973 | 0.9981 |
| leakage A=1 B=0 (pW) | 15.029 | 15.020 | 1.0006 | 18.620 | 21.261 | 0.8758 |
| leakage A=1 B=1 (pW) | 14.845 | 15.312 | 0.9695 | 21.146 | 21.389 | 0.9886 |

Largest |ours / kit - 1|: tt: delays and transitions 6.6 %, cycle energy 10.6 %, input cap 1.8 %, leakage 3.1 %; ss: delays and transitions 7.5 %, cycle energy 10.9 %, input cap 1.4 %, leakage 12.4 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__xor2_1.cdl): match.
