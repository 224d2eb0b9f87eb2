# viafinger_hd__ha_1

The half adder, COUT = A&B, SUM = A^B. Function COUT = (A&B), SUM = (A&!B) | (!A&B); inputs A, B; drive 1; 9 sites (4.14 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__ha_1 (10 sites).

Sizing: the topology first. The issue's NOR2 + AOI21 + NOR2 (n = NOR(A,B), SUM = AOI21, COUT = NOR(n, SUM); 14 FETs) drives both outputs through two pfets in series: at the kit inverters' 1.00 um each the pull-up is half an inverter's, so the rising output and max_capacitance (aim >= 0.95x the kit's) are about halved, and SUM carries COUT's NOR2 gate besides its pin's load; 2.00 um pfets (four fingers for the NOR2, six for the AOI21) do not fit 9 sites. So the kit's gates stay, both outputs from inverters of the kit's size (max_capacitance 1.00x), and the 9 sites come from the OAI21's n order (majb's nfet at VGND, one break). Its price: t, between the A|B pair and majb's nfet, now hangs on sumb and swings in the four arcs that switch both outputs (the kit's t swings in the two SUM-only arcs), and sits at sumb's level minus a threshold in state A=B=1: energy per transition 1.13-1.21x the kit's and ss leakage (mean 1.03x, worst 1.14x) are unmet in every variant of the sweep (UNMET.md). The widths follow the sweep's rule: the stages' pfets 0.55 (majb's and sumb's rise, COUT's and SUM's fall), the NAND2's nfets 0.36 (less load on A and B), the OAI21's 0.42, the inverters the kit's; every delay aim is met by 2.7-9.7 %.
(CellDef.notes: narrower True, sites 9.)

![layout of viafinger_hd__ha_1](img/viafinger_hd__ha_1.png)

## Layout

7 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | majb | 0.475 | cell edge |
| 2 | majb | 0.475 | contacted |
| 3 | A | 0.420 | contacted |
| 4 | B | 0.420 | contacted |
| 5 | B | 0.940 | break |
| 6 | A | 0.420 | contacted |
| 7 | sumb | 0.520 | contacted |

Pitches: 5 contacted, 0 uncontacted, 1 break. Sum of the pitches plus 0.470 um from the last gate to the right edge: 4.140 um; 9 sites = 4.14 um.

One site less (8 sites = 3.68 um) does not fit: seven gate columns and the n row's break need more than 8 sites whatever the order: the edge margins and strip ends (0.79 um), seven gates (1.05 um), the break's gap (0.79 um) and five more gaps, of which one at most is uncontacted (0.21 um, the others 0.27 um; only s in the n row and u in the p row join two series devices and nothing else, and a gap is uncontacted only where both rows are): 3.920 um > 3.68 um. Drawn, all five are contacted and the two beside the output inverters step from their W to the stages' (diff.sd_width past the wider gate): 4.135 um. One break at least: with the output inverters the n row has four odd diffusion nodes (COUT, SUM, majb, and t with three terminals); the kit's OAI21 order (majb at sumb) has six, two breaks, 10 sites.

met1 inside the cell: 2 shapes off the rails (each OBS in the LEF), for these uses:

| met1 | reason |
|---|---|
| SN: sumb's n node up to Tm | the n node sits inside t's arch and under A's track (li1), between A's and B's gates whose contacts leave no room for an li1 riser |
| Rn, MV, Rp: majb from its n node and its contact to its p node | majb's n node lies under Tt, A's track and B's strip, its p node above sumb's Tm, its contact left of all of them: li1 would cross sumb, A or B |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 9 sites; sky130_fd_sc_hd__ha_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nand n | nand p | oai n | oai p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 310.1 | 411.3 | 650.8 | 801.5 | 224.5 | 305 | 463.2 | 607.2 | 22.42 | 22.83 | 19.17 | 19.53 | 18.66 | 19.03 | 15.92 | 16.24 | 27.49 | 27.21 | 32.05 | 29.48 | 3.375 | 3.126 | 3.457 | 3.198 | - |
| cdl = p 0.55, nand n 0.36 (chosen) | 0.36 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 298.6 | 400.4 | 587.4 | 760.9 | 213.9 | 293.8 | 440.5 | 584.5 | 27.13 | 27.5 | 23.24 | 23.57 | 21.22 | 21.6 | 18.32 | 18.65 | 25.52 | 27.95 | 31.9 | 33.49 | 2.998 | 2.894 | 3.102 | 3.055 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 328.4 | 430.1 | 669.6 | 843.2 | 231.8 | 313.6 | 486 | 634.2 | 26.57 | 26.95 | 22.66 | 23 | 20.74 | 21.12 | 17.84 | 18.16 | 29.15 | 28.3 | 37.8 | 34.06 | 2.855 | 2.68 | 2.922 | 2.798 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 321 | 422.7 | 674.8 | 848.7 | 228.1 | 309.7 | 489.8 | 637.7 | 25.88 | 26.26 | 22.03 | 22.37 | 20.27 | 20.65 | 17.4 | 17.73 | 29.22 | 28.26 | 37.94 | 33.84 | 2.752 | 2.578 | 2.809 | 2.69 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 289.1 | 390.7 | 633.7 | 764.6 | 219.6 | 300.5 | 465.4 | 611.6 | 26 | 26.38 | 22.18 | 22.5 | 20.39 | 20.76 | 17.53 | 17.86 | 27.74 | 28.11 | 32.41 | 33.27 | 2.89 | 2.722 | 2.973 | 2.859 | fails: mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 328.7 | 430.5 | 695.1 | 869.5 | 220.6 | 301.1 | 466.6 | 612.1 | 26.61 | 26.97 | 22.69 | 23.03 | 20.77 | 21.15 | 17.88 | 18.21 | 27.04 | 28.09 | 37.94 | 33.84 | 2.826 | 2.716 | 2.901 | 2.85 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 295.8 | 397.5 | 602 | 776 | 211.8 | 291.5 | 441.3 | 585 | 26.69 | 27.06 | 22.82 | 23.14 | 20.88 | 21.26 | 18 | 18.32 | 25.56 | 27.94 | 32.04 | 33.27 | 2.965 | 2.855 | 3.065 | 3.014 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55, oai n 0.36 | 0.42 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 298.7 | 400.4 | 608.5 | 782.5 | 212.6 | 292.3 | 436.3 | 579.8 | 26.94 | 27.32 | 23.03 | 23.36 | 21.01 | 21.38 | 18.11 | 18.43 | 25.53 | 27.99 | 32.04 | 33.27 | 3.034 | 2.92 | 3.141 | 3.084 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55 | 0.42 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 301.5 | 403.3 | 593.9 | 767.4 | 214.7 | 294.6 | 435.4 | 579.1 | 27.38 | 27.76 | 23.45 | 23.78 | 21.35 | 21.73 | 18.43 | 18.76 | 25.49 | 27.99 | 31.9 | 33.49 | 3.068 | 2.957 | 3.178 | 3.123 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| nand p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 294.9 | 396.5 | 636.3 | 775.3 | 222.9 | 304 | 460.8 | 607.1 | 26.69 | 27.07 | 22.81 | 23.13 | 20.85 | 21.23 | 17.96 | 18.29 | 27.67 | 28.16 | 32.31 | 33.49 | 2.993 | 2.824 | 3.086 | 2.967 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 336 | 437.9 | 688.8 | 862.8 | 223.9 | 304.6 | 461.5 | 607.1 | 27.3 | 27.66 | 23.33 | 23.67 | 21.24 | 21.62 | 18.31 | 18.64 | 26.96 | 28.13 | 37.8 | 34.06 | 2.929 | 2.818 | 3.014 | 2.959 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.65, n 0.36 | 0.36 | 0.65 | 0.36 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.36 | 0.55 | 0.36 | 0.55 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- nand p 0.65, n 0.36: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__ha_1: the strip needs 4.930 um = 11 sites, asked 9

Chosen: cdl = p 0.55, nand n 0.36 (nand n 0.36, nand p 0.55, oai n 0.42, oai p 0.55, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__ha_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__ha_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 6 arcs: every input to every output under every sensitizing side-input vector (6 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 298.62 | 310.07 | 0.9631 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 400.35 | 411.33 | 0.9733 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 587.43 | 650.79 | 0.9026 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 760.91 | 801.53 | 0.9493 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 213.95 | 224.54 | 0.9528 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 293.84 | 304.98 | 0.9635 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 440.52 | 463.19 | 0.9511 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 584.45 | 607.22 | 0.9625 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 27.125 | 22.423 | 1.2097 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | tt | 27.500 | 22.833 | 1.2044 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.005 pF (fJ) | ss | 23.239 | 19.166 | 1.2125 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | ss | 23.567 | 19.529 | 1.2068 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | tt | 21.220 | 18.657 | 1.1374 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.02 pF (fJ) | tt | 21.597 | 19.033 | 1.1347 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | ss | 18.324 | 15.917 | 1.1512 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.02 pF (fJ) | ss | 18.650 | 16.241 | 1.1484 | ratio <= 1 | UNMET |
| mean leakage (pW) | tt | 25.516 | 27.494 | 0.9281 | ratio <= 1 | met |
| mean leakage (pW) | ss | 27.945 | 27.210 | 1.0270 | ratio <= 1 | UNMET |
| worst leakage (pW) | tt | 31.901 | 32.054 | 0.9952 | ratio <= 1 | met |
| worst leakage (pW) | ss | 33.494 | 29.481 | 1.1361 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 2.9986 | 3.3747 | 0.8886 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 2.8944 | 3.1258 | 0.9260 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 3.1016 | 3.4571 | 0.8972 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 3.0552 | 3.1978 | 0.9554 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1603 | 0.1602 | 1.0006 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1602 | 0.1603 | 0.9994 | ratio >= 0.95 | met |

Aims not met: 10, each a row of UNMET.md (`viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/tt`, `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/tt`, `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/ss`, `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/ss`, `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/tt`, `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/tt`, `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/ss`, `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/ss`, `viafinger_hd__ha_1/mean_leakage/ss`, `viafinger_hd__ha_1/worst_leakage/ss`).

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 9 | 10 | 0.9000 | 9 | 10 | 0.9000 |
| nfet W total (um) | 3.28 | 3.40 | 0.9647 | 3.28 | 3.40 | 0.9647 |
| pfet W total (um) | 4.75 | 4.10 | 1.1585 | 4.75 | 4.10 | 1.1585 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 167.65 | 165.15 | 1.0151 | 347.51 | 319.27 | 1.0884 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 271.69 | 268.69 | 1.0112 | 529.06 | 496.63 | 1.0653 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 186.91 | 213.85 | 0.8740 | 357.58 | 432.01 | 0.8277 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 243.64 | 273.65 | 0.8903 | 467.38 | 548.05 | 0.8528 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 67.29 | 66.98 | 1.0047 | 124.69 | 120.91 | 1.0313 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 203.35 | 202.98 | 1.0018 | 348.42 | 344.47 | 1.0115 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 42.66 | 47.38 | 0.9003 | 84.92 | 95.36 | 0.8905 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 95.84 | 101.01 | 0.9488 | 190.06 | 200.89 | 0.9461 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 31.616 | 24.360 | 1.2979 | 26.841 | 20.528 | 1.3075 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 56.290 | 49.073 | 1.1471 | 46.346 | 40.059 | 1.1570 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 22.634 | 20.478 | 1.1053 | 19.637 | 17.803 | 1.1030 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | -1.290 | -3.407 | 0.3787 | 0.788 | -1.000 | -0.7879 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.249 | 44.838 | 1.2099 | 46.478 | 38.332 | 1.2125 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 55.000 | 45.666 | 1.2044 | 47.135 | 39.059 | 1.2068 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 166.02 | 163.58 | 1.0149 | 337.89 | 309.56 | 1.0915 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 269.99 | 267.04 | 1.0110 | 519.36 | 486.83 | 1.0668 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 175.03 | 197.96 | 0.8841 | 337.32 | 399.94 | 0.8434 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 231.75 | 256.86 | 0.9022 | 447.57 | 514.35 | 0.8702 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 67.31 | 66.99 | 1.0048 | 124.70 | 120.91 | 1.0313 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 203.37 | 202.98 | 1.0019 | 348.42 | 344.47 | 1.0115 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 42.45 | 45.99 | 0.9230 | 85.19 | 93.24 | 0.9136 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 95.67 | 100.08 | 0.9559 | 190.25 | 199.16 | 0.9553 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 30.437 | 24.829 | 1.2258 | 25.841 | 20.823 | 1.2410 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 55.088 | 49.520 | 1.1124 | 45.337 | 40.344 | 1.1238 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 20.086 | 19.690 | 1.0201 | 17.959 | 17.264 | 1.0403 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | -3.850 | -4.195 | 0.9178 | -0.903 | -1.536 | 0.5879 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 50.523 | 44.520 | 1.1348 | 43.800 | 38.087 | 1.1500 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 51.238 | 45.325 | 1.1305 | 44.434 | 38.807 | 1.1450 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 150.56 | 150.10 | 1.0031 | 285.36 | 284.48 | 1.0031 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 251.88 | 251.38 | 1.0020 | 457.75 | 456.00 | 1.0038 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 230.09 | 297.72 | 0.7728 | 502.62 | 650.79 | 0.7723 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 294.02 | 363.96 | 0.8079 | 629.82 | 781.46 | 0.8060 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 64.35 | 63.91 | 1.0069 | 115.44 | 113.83 | 1.0142 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 200.20 | 200.57 | 0.9982 | 336.95 | 337.45 | 0.9985 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 52.93 | 57.98 | 0.9130 | 110.39 | 119.37 | 0.9248 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 106.94 | 111.13 | 0.9623 | 215.44 | 223.75 | 0.9629 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 13.361 | 15.176 | 0.8804 | 11.422 | 12.475 | 0.9157 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 38.048 | 39.841 | 0.9550 | 30.927 | 31.944 | 0.9681 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 7.855 | 7.942 | 0.9891 | 7.311 | 7.009 | 1.0431 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -16.036 | -15.982 | 1.0033 | -11.496 | -11.844 | 0.9706 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 21.216 | 23.118 | 0.9177 | 18.733 | 19.483 | 0.9615 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 22.013 | 23.858 | 0.9226 | 19.431 | 20.101 | 0.9667 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 298.62 | 310.07 | 0.9631 | 587.43 | 630.02 | 0.9324 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 400.35 | 411.33 | 0.9733 | 760.91 | 801.53 | 0.9493 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 255.90 | 234.42 | 1.0916 | 576.98 | 515.71 | 1.1188 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 307.46 | 285.50 | 1.0769 | 675.82 | 613.75 | 1.1011 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 65.48 | 64.51 | 1.0150 | 118.13 | 115.12 | 1.0262 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 200.79 | 200.56 | 1.0012 | 338.59 | 337.32 | 1.0038 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 38.60 | 38.27 | 1.0085 | 76.99 | 78.00 | 0.9870 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 89.26 | 89.06 | 1.0023 | 175.47 | 175.72 | 0.9986 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 38.739 | 36.588 | 1.0588 | 32.306 | 30.493 | 1.0594 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 63.384 | 61.235 | 1.0351 | 51.762 | 49.958 | 1.0361 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 15.510 | 8.258 | 1.8783 | 14.129 | 7.786 | 1.8146 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -8.419 | -15.685 | 0.5368 | -4.729 | -11.075 | 0.4270 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.249 | 44.846 | 1.2097 | 46.435 | 38.280 | 1.2130 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 54.966 | 45.550 | 1.2067 | 47.033 | 38.883 | 1.2096 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 157.70 | 144.74 | 1.0895 | 300.74 | 276.24 | 1.0887 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 259.33 | 245.83 | 1.0549 | 474.03 | 447.15 | 1.0601 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 242.61 | 284.52 | 0.8527 | 526.70 | 626.08 | 0.8413 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 306.56 | 350.75 | 0.8740 | 653.89 | 756.77 | 0.8641 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 64.89 | 63.52 | 1.0217 | 116.78 | 112.97 | 1.0337 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 200.65 | 200.23 | 1.0021 | 338.18 | 336.55 | 1.0048 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 52.93 | 57.98 | 0.9129 | 110.39 | 119.37 | 0.9248 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 106.93 | 111.14 | 0.9621 | 215.43 | 223.74 | 0.9628 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.902 | 14.562 | 1.0233 | 12.478 | 12.089 | 1.0322 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.565 | 39.251 | 1.0080 | 31.969 | 31.573 | 1.0126 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 8.951 | 7.518 | 1.1907 | 8.197 | 6.751 | 1.2141 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -14.929 | -16.410 | 0.9098 | -10.608 | -12.100 | 0.8766 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 23.853 | 22.080 | 1.0803 | 20.675 | 18.840 | 1.0974 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 24.636 | 22.841 | 1.0786 | 21.362 | 19.473 | 1.0970 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 281.68 | 299.81 | 0.9395 | 558.87 | 608.54 | 0.9184 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 383.24 | 401.20 | 0.9552 | 731.82 | 780.45 | 0.9377 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 254.60 | 232.50 | 1.0951 | 567.21 | 505.64 | 1.1218 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 306.16 | 283.58 | 1.0796 | 666.02 | 603.70 | 1.1032 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 65.07 | 64.73 | 1.0052 | 117.18 | 115.67 | 1.0131 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 200.39 | 200.84 | 0.9977 | 337.51 | 338.09 | 0.9983 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 38.60 | 38.28 | 1.0084 | 76.98 | 78.01 | 0.9868 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 89.25 | 89.07 | 1.0021 | 175.44 | 175.74 | 0.9983 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 36.201 | 35.743 | 1.0128 | 30.638 | 29.904 | 1.0245 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 60.889 | 60.363 | 1.0087 | 50.131 | 49.344 | 1.0160 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 14.347 | 8.741 | 1.6414 | 13.131 | 8.084 | 1.6243 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -9.581 | -15.205 | 0.6301 | -5.727 | -10.779 | 0.5313 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 50.548 | 44.484 | 1.1363 | 43.768 | 37.988 | 1.1522 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 51.308 | 45.158 | 1.1362 | 44.404 | 38.565 | 1.1514 |
| leakage A=0 B=0 (pW) | 19.330 | 23.381 | 0.8267 | 23.345 | 29.481 | 0.7919 |
| leakage A=0 B=1 (pW) | 29.577 | 32.054 | 0.9227 | 32.164 | 28.080 | 1.1454 |
| leakage A=1 B=0 (pW) | 21.257 | 27.402 | 0.7758 | 22.778 | 27.873 | 0.8172 |
| leakage A=1 B=1 (pW) | 31.901 | 27.141 | 1.1754 | 33.494 | 23.406 | 1.4310 |

Largest |ours / kit - 1|: tt: delays and transitions 22.7 %, cycle energy 21.0 %, input cap 11.1 %, leakage 22.4 %; ss: delays and transitions 22.8 %, cycle energy 21.3 %, input cap 10.3 %, leakage 43.1 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__ha_1.cdl): match.
