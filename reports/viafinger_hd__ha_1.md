# viafinger_hd__ha_1

The half adder, COUT = A&B, SUM = A^B. Function COUT = (A&B), SUM = (A&!B) | (!A&B); inputs A, B; drive 1; 10 sites (4.60 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__ha_1 (10 sites).

Sizing: the topology first. The issue's NOR2 + AOI21 + NOR2 (n = NOR(A,B), SUM = AOI21, COUT = NOR(n, SUM); 14 FETs) drives both outputs through two pfets in series: at the kit inverters' 1.00 um each the pull-up is half an inverter's, so the rising output and max_capacitance (aim >= 0.95x the kit's) are about halved, and SUM carries COUT's NOR2 gate besides its pin's load; 2.00 um pfets (four fingers for the NOR2, six for the AOI21) do not fit 9 sites. So the kit's gates stay, both outputs from inverters of the kit's size (max_capacitance 1.00x), and the 9-site strip comes from the OAI21's n order (majb's nfet at VGND, one break). Its price: t, between the A|B pair and majb's nfet, now hangs on sumb and swings in the four arcs that switch both outputs (the kit's t swings in the two SUM-only arcs), and sits at sumb's level minus a threshold in state A=B=1: energy per transition 1.14-1.22x the kit's and ss leakage (mean 1.03x, worst 1.14x) are unmet in every variant of the sweep (UNMET.md). The widths follow the sweep's rule: the stages' pfets 0.55 (majb's and sumb's rise, COUT's and SUM's fall), the NAND2's nfets 0.36 (less load on A and B), the OAI21's 0.42, the inverters the kit's; every delay aim is met by 2.7-9.7 %.
(CellDef.notes: narrower True, sites 10.)

![layout of viafinger_hd__ha_1](img/viafinger_hd__ha_1.png)

## Layout

7 gate columns, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | majb | 0.475 | cell edge |
| 2 | majb | 0.475 | contacted |
| 3 | A | 0.420 | contacted |
| 4 | B | 0.420 | contacted |
| 5 | B | 1.400 | break |
| 6 | A | 0.420 | contacted |
| 7 | sumb | 0.520 | contacted |

Pitches: 5 contacted, 0 uncontacted, 1 break. Sum of the pitches plus 0.470 um from the last gate to the right edge: 4.600 um; 10 sites = 4.60 um.

One site less (9 sites = 4.14 um) does not fit: the strip places there, but A and B, on neighbouring router tracks, lack room for access vias apart in x: OpenROAD's pin access kept 1 usable access point on A and 2 on B (the kit's worst pin 3), and picorv32 stopped with met1 spacing violations between A and B; the tenth site widens the break. Seven gate columns and the n row's break need more than 8 sites whatever the order: the edge margins and strip ends (0.79 um), seven gates (1.05 um), the break's gap (0.79 um) and five more gaps, of which one at most is uncontacted (0.21 um, the others 0.27 um; only s in the n row and u in the p row join two series devices and nothing else, and a gap is uncontacted only where both rows are): 3.920 um > 3.68 um. Drawn, all five are contacted and the two beside the output inverters step from their W to the stages' (diff.sd_width past the wider gate): 4.135 um without the tenth site's widening. One break at least: with the output inverters the n row has four odd diffusion nodes (COUT, SUM, majb, and t with three terminals); the kit's OAI21 order (majb at sumb) has six, two breaks, 10 sites.

met1 inside the cell: 2 shapes off the rails (in the LEF the pin's shapes where on a pin's net, else OBS), for these uses:

| met1 | reason |
|---|---|
| SN: sumb's n node up to Tm | the n node sits inside t's arch and under A's track (li1), between A's and B's gates whose contacts leave no room for an li1 riser |
| Rn, MV, Rp: majb from its n node and its contact to its p node | majb's n node lies under Tt, A's track and B's strip, its p node above sumb's Tm, its contact left of all of them: li1 would cross sumb, A or B |

## Sizing sweep

Stage widths (W in um) swept on the C-only Magic-extracted netlist of each variant, re-placed by the generator in 10 sites; sky130_fd_sc_hd__ha_1 extracted the same way on the same bench; input transition 0.1 ns, loads 0.005 and 0.02 pF, tt and ss; delays over every arc and sensitizing side input, both edges. Rule: among the variants that fit, those meeting every constraint -- each aim of the report that this bench measures, ratio ours/kit rounded to 4 decimals: worst and mean delay and worst and mean energy per transition (tt and ss, both loads), mean and worst leakage (tt and ss) at most the kit's, the input capacitance of each pin (tt and ss) at most 1.1x the kit's same pin; and an output stage with at least the kit's n and p W on every output (the sweep does not simulate max_capacitance, aim >= 0.95x the kit's at tt; the output stage sets it) --; if none meets every constraint, those with the fewest unmet; of these the smallest worst delay at ss and the larger load, equal values keeping the earlier variant (the CDL's row first). p widths on lower edges of the pfet model's W bins. `python -m viafinger.char.sweep` (viafinger/char/sweep.py).

| variant | nand n | nand p | oai n | oai p | inv n | inv p | worst delay @ 0.005 pF tt (ps) | worst delay @ 0.02 pF tt (ps) | worst delay @ 0.005 pF ss (ps) | worst delay @ 0.02 pF ss (ps) | mean delay @ 0.005 pF tt (ps) | mean delay @ 0.02 pF tt (ps) | mean delay @ 0.005 pF ss (ps) | mean delay @ 0.02 pF ss (ps) | worst energy/transition @ 0.005 pF tt (fJ) | worst energy/transition @ 0.02 pF tt (fJ) | worst energy/transition @ 0.005 pF ss (fJ) | worst energy/transition @ 0.02 pF ss (fJ) | mean energy/transition @ 0.005 pF tt (fJ) | mean energy/transition @ 0.02 pF tt (fJ) | mean energy/transition @ 0.005 pF ss (fJ) | mean energy/transition @ 0.02 pF ss (fJ) | mean leakage tt (pW) | mean leakage ss (pW) | worst leakage tt (pW) | worst leakage ss (pW) | input cap A tt (fF) | input cap B tt (fF) | input cap A ss (fF) | input cap B ss (fF) | verdict |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| kit | - | - | - | - | - | - | 310.1 | 411.3 | 650.8 | 801.5 | 224.5 | 305 | 463.2 | 607.2 | 22.42 | 22.83 | 19.17 | 19.53 | 18.66 | 19.03 | 15.92 | 16.24 | 27.49 | 27.21 | 32.05 | 29.48 | 3.375 | 3.126 | 3.457 | 3.198 | - |
| cdl = p 0.55, nand n 0.36 (chosen) | 0.36 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 300.3 | 402 | 592 | 765.6 | 215.4 | 295.4 | 444.7 | 589 | 27.29 | 27.67 | 23.41 | 23.74 | 21.38 | 21.76 | 18.49 | 18.82 | 25.52 | 27.95 | 31.9 | 33.49 | 3.057 | 3.031 | 3.171 | 3.216 | chosen |
| kit sizing | 0.42 | 0.42 | 0.42 | 0.42 | 0.65 | 1 | 330.3 | 432 | 675.1 | 848.8 | 233.5 | 315.4 | 490.9 | 639.4 | 26.73 | 27.12 | 22.83 | 23.17 | 20.89 | 21.27 | 18 | 18.33 | 29.15 | 28.3 | 37.8 | 34.06 | 2.913 | 2.818 | 2.992 | 2.961 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| n 0.36 | 0.36 | 0.42 | 0.36 | 0.42 | 0.65 | 1 | 322.9 | 424.6 | 680.5 | 854.7 | 229.8 | 311.5 | 494.9 | 643.2 | 26.04 | 26.43 | 22.2 | 22.54 | 20.43 | 20.81 | 17.57 | 17.9 | 29.22 | 28.26 | 37.94 | 33.84 | 2.81 | 2.717 | 2.879 | 2.853 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.42 | 0.65 | 1 | 290.7 | 392.3 | 639.1 | 776.7 | 221.2 | 302.2 | 470.2 | 616.7 | 26.17 | 26.54 | 22.35 | 22.68 | 20.54 | 20.92 | 17.69 | 18.02 | 27.74 | 28.11 | 32.41 | 33.27 | 2.949 | 2.86 | 3.042 | 3.02 | fails: mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55, n 0.36 | 0.36 | 0.42 | 0.36 | 0.55 | 0.65 | 1 | 330.6 | 432.5 | 700.9 | 875.5 | 222.1 | 302.7 | 471.2 | 617 | 26.78 | 27.14 | 22.87 | 23.21 | 20.93 | 21.31 | 18.05 | 18.37 | 27.04 | 28.09 | 37.94 | 33.84 | 2.884 | 2.854 | 2.97 | 3.012 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| p 0.55, n 0.36 | 0.36 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 297.4 | 399.1 | 606.8 | 780.9 | 213.2 | 293.1 | 445.6 | 589.6 | 26.86 | 27.23 | 22.99 | 23.32 | 21.04 | 21.42 | 18.16 | 18.49 | 25.56 | 27.94 | 32.04 | 33.27 | 3.023 | 2.993 | 3.134 | 3.176 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55, oai n 0.36 | 0.42 | 0.55 | 0.36 | 0.55 | 0.65 | 1 | 300.3 | 402 | 613.3 | 787.5 | 214 | 293.9 | 440.5 | 584.3 | 27.11 | 27.49 | 23.2 | 23.53 | 21.17 | 21.54 | 18.27 | 18.6 | 25.53 | 27.99 | 32.04 | 33.27 | 3.092 | 3.057 | 3.211 | 3.245 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| p 0.55 | 0.42 | 0.55 | 0.42 | 0.55 | 0.65 | 1 | 303.1 | 404.9 | 598.5 | 772.1 | 216.2 | 296.2 | 439.5 | 583.5 | 27.55 | 27.93 | 23.62 | 23.95 | 21.51 | 21.88 | 18.6 | 18.92 | 25.49 | 27.99 | 31.9 | 33.49 | 3.126 | 3.094 | 3.248 | 3.283 | fails: worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage ss (pW) |
| nand p 0.55 | 0.42 | 0.55 | 0.42 | 0.42 | 0.65 | 1 | 296.5 | 398.2 | 647.3 | 787.4 | 224.5 | 305.7 | 465.4 | 612.1 | 26.86 | 27.23 | 22.98 | 23.31 | 21.01 | 21.39 | 18.13 | 18.45 | 27.67 | 28.16 | 32.31 | 33.49 | 3.052 | 2.961 | 3.156 | 3.128 | fails: mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage tt (pW), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| oai p 0.55 | 0.42 | 0.42 | 0.42 | 0.55 | 0.65 | 1 | 337.9 | 439.8 | 694.4 | 868.5 | 225.5 | 306.2 | 465.9 | 611.8 | 27.47 | 27.83 | 23.5 | 23.84 | 21.4 | 21.78 | 18.48 | 18.81 | 26.96 | 28.13 | 37.8 | 34.06 | 2.987 | 2.955 | 3.084 | 3.119 | fails: worst delay @ 0.005 pF tt (ps), worst delay @ 0.02 pF tt (ps), worst delay @ 0.005 pF ss (ps), worst delay @ 0.02 pF ss (ps), mean delay @ 0.005 pF tt (ps), mean delay @ 0.02 pF tt (ps), mean delay @ 0.005 pF ss (ps), mean delay @ 0.02 pF ss (ps), worst energy per transition @ 0.005 pF tt (fJ), worst energy per transition @ 0.02 pF tt (fJ), worst energy per transition @ 0.005 pF ss (fJ), worst energy per transition @ 0.02 pF ss (fJ), mean energy per transition @ 0.005 pF tt (fJ), mean energy per transition @ 0.02 pF tt (fJ), mean energy per transition @ 0.005 pF ss (fJ), mean energy per transition @ 0.02 pF ss (fJ), mean leakage ss (pW), worst leakage tt (pW), worst leakage ss (pW) |
| nand p 0.65, n 0.36 | 0.36 | 0.65 | 0.36 | 0.55 | 0.65 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |
| inv 2 fingers | 0.36 | 0.55 | 0.36 | 0.55 | 1.3 | 2 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | does not fit |

Variants that do not fit:

- nand p 0.65, n 0.36: Magic DRC in context: 32 errors Local interconnect spacing < 34 (li.3) x32
- inv 2 fingers: viafinger_hd__ha_1: the strip needs 5.390 um = 12 sites, asked 10

Chosen: cdl = p 0.55, nand n 0.36 (nand n 0.36, nand p 0.55, oai n 0.42, oai p 0.55, inv n 0.65, inv p 1).

## Against sky130_fd_sc_hd__ha_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__ha_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 6 arcs: every input to every output under every sensitizing side-input vector (6 timing arcs by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 300.25 | 310.07 | 0.9683 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 402.01 | 411.33 | 0.9773 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 592.02 | 650.79 | 0.9097 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 765.64 | 801.54 | 0.9552 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 215.40 | 224.54 | 0.9593 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 295.39 | 304.98 | 0.9686 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 444.73 | 463.19 | 0.9601 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 588.97 | 607.22 | 0.9699 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 27.293 | 22.423 | 1.2172 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | tt | 27.668 | 22.833 | 1.2117 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.005 pF (fJ) | ss | 23.413 | 19.166 | 1.2216 | ratio <= 1 | UNMET |
| worst energy per transition @ 0.02 pF (fJ) | ss | 23.741 | 19.530 | 1.2157 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | tt | 21.379 | 18.657 | 1.1459 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.02 pF (fJ) | tt | 21.755 | 19.033 | 1.1430 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.005 pF (fJ) | ss | 18.490 | 15.917 | 1.1616 | ratio <= 1 | UNMET |
| mean energy per transition @ 0.02 pF (fJ) | ss | 18.816 | 16.241 | 1.1586 | ratio <= 1 | UNMET |
| mean leakage (pW) | tt | 25.516 | 27.494 | 0.9281 | ratio <= 1 | met |
| mean leakage (pW) | ss | 27.945 | 27.210 | 1.0270 | ratio <= 1 | UNMET |
| worst leakage (pW) | tt | 31.901 | 32.054 | 0.9952 | ratio <= 1 | met |
| worst leakage (pW) | ss | 33.494 | 29.481 | 1.1361 | ratio <= 1 | UNMET |
| input cap A (fF) | tt | 3.0572 | 3.3748 | 0.9059 | ratio <= 1.1 | met |
| input cap B (fF) | tt | 3.0311 | 3.1256 | 0.9698 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 3.1716 | 3.4573 | 0.9174 | ratio <= 1.1 | met |
| input cap B (fF) | ss | 3.2159 | 3.1977 | 1.0057 | ratio <= 1.1 | met |
| max_capacitance COUT (pF) | tt | 0.1603 | 0.1602 | 1.0006 | ratio >= 0.95 | met |
| max_capacitance SUM (pF) | tt | 0.1602 | 0.1603 | 0.9994 | ratio >= 0.95 | met |

Aims not met: 10, each a row of UNMET.md (`viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/tt`, `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/tt`, `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/ss`, `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/ss`, `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/tt`, `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/tt`, `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/ss`, `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/ss`, `viafinger_hd__ha_1/mean_leakage/ss`, `viafinger_hd__ha_1/worst_leakage/ss`).

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Per timing arc

Each arc's figure is the worst (largest) over its sensitizing side vectors.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 10 | 10 | 1.0000 | 10 | 10 | 1.0000 |
| nfet W total (um) | 3.28 | 3.40 | 0.9647 | 3.28 | 3.40 | 0.9647 |
| pfet W total (um) | 4.75 | 4.10 | 1.1585 | 4.75 | 4.10 | 1.1585 |
| A->COUT positive_unate cell_rise @ 0.005 pF (ps) | 168.52 | 165.15 | 1.0204 | 350.03 | 319.27 | 1.0963 |
| A->COUT positive_unate cell_rise @ 0.02 pF (ps) | 272.51 | 268.69 | 1.0142 | 531.59 | 496.63 | 1.0704 |
| A->COUT positive_unate cell_fall @ 0.005 pF (ps) | 187.87 | 213.85 | 0.8785 | 360.20 | 432.01 | 0.8338 |
| A->COUT positive_unate cell_fall @ 0.02 pF (ps) | 244.70 | 273.65 | 0.8942 | 470.26 | 548.05 | 0.8581 |
| A->COUT positive_unate rise_transition @ 0.005 pF (ps) | 67.34 | 66.98 | 1.0055 | 124.95 | 120.91 | 1.0334 |
| A->COUT positive_unate rise_transition @ 0.02 pF (ps) | 203.29 | 202.98 | 1.0015 | 348.33 | 344.47 | 1.0112 |
| A->COUT positive_unate fall_transition @ 0.005 pF (ps) | 42.80 | 47.38 | 0.9033 | 85.23 | 95.36 | 0.8938 |
| A->COUT positive_unate fall_transition @ 0.02 pF (ps) | 95.93 | 101.01 | 0.9497 | 190.33 | 200.89 | 0.9475 |
| A->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 31.845 | 24.360 | 1.3073 | 27.073 | 20.528 | 1.3189 |
| A->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 56.519 | 49.074 | 1.1517 | 46.579 | 40.059 | 1.1628 |
| A->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 22.741 | 20.478 | 1.1105 | 19.752 | 17.803 | 1.1094 |
| A->COUT positive_unate fall_energy @ 0.02 pF (fJ) | -1.183 | -3.407 | 0.3471 | 0.904 | -1.000 | -0.9034 |
| A->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 54.586 | 44.838 | 1.2174 | 46.825 | 38.331 | 1.2216 |
| A->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 55.337 | 45.667 | 1.2117 | 47.483 | 39.059 | 1.2157 |
| B->COUT positive_unate cell_rise @ 0.005 pF (ps) | 166.93 | 163.59 | 1.0205 | 340.54 | 309.56 | 1.1001 |
| B->COUT positive_unate cell_rise @ 0.02 pF (ps) | 270.84 | 267.05 | 1.0142 | 522.02 | 486.83 | 1.0723 |
| B->COUT positive_unate cell_fall @ 0.005 pF (ps) | 176.04 | 197.96 | 0.8893 | 340.09 | 399.94 | 0.8504 |
| B->COUT positive_unate cell_fall @ 0.02 pF (ps) | 232.85 | 256.86 | 0.9065 | 450.57 | 514.35 | 0.8760 |
| B->COUT positive_unate rise_transition @ 0.005 pF (ps) | 67.36 | 67.00 | 1.0055 | 124.95 | 120.92 | 1.0334 |
| B->COUT positive_unate rise_transition @ 0.02 pF (ps) | 203.30 | 202.98 | 1.0016 | 348.34 | 344.47 | 1.0112 |
| B->COUT positive_unate fall_transition @ 0.005 pF (ps) | 42.57 | 45.99 | 0.9255 | 85.47 | 93.24 | 0.9167 |
| B->COUT positive_unate fall_transition @ 0.02 pF (ps) | 95.74 | 100.08 | 0.9567 | 190.49 | 199.16 | 0.9565 |
| B->COUT positive_unate rise_energy @ 0.005 pF (fJ) | 30.518 | 24.830 | 1.2291 | 25.931 | 20.823 | 1.2453 |
| B->COUT positive_unate rise_energy @ 0.02 pF (fJ) | 55.169 | 49.521 | 1.1141 | 45.427 | 40.345 | 1.1260 |
| B->COUT positive_unate fall_energy @ 0.005 pF (fJ) | 20.392 | 19.690 | 1.0357 | 18.277 | 17.263 | 1.0587 |
| B->COUT positive_unate fall_energy @ 0.02 pF (fJ) | -3.543 | -4.195 | 0.8445 | -0.583 | -1.536 | 0.3797 |
| B->COUT positive_unate cycle_energy @ 0.005 pF (fJ) | 50.910 | 44.520 | 1.1435 | 44.209 | 38.087 | 1.1607 |
| B->COUT positive_unate cycle_energy @ 0.02 pF (fJ) | 51.627 | 45.326 | 1.1390 | 44.844 | 38.808 | 1.1555 |
| A->SUM positive_unate cell_rise @ 0.005 pF (ps) | 151.55 | 150.10 | 1.0097 | 288.01 | 284.48 | 1.0124 |
| A->SUM positive_unate cell_rise @ 0.02 pF (ps) | 252.91 | 251.38 | 1.0061 | 460.55 | 456.00 | 1.0100 |
| A->SUM positive_unate cell_fall @ 0.005 pF (ps) | 232.38 | 297.73 | 0.7805 | 509.26 | 650.79 | 0.7825 |
| A->SUM positive_unate cell_fall @ 0.02 pF (ps) | 296.67 | 363.96 | 0.8151 | 637.35 | 781.46 | 0.8156 |
| A->SUM positive_unate rise_transition @ 0.005 pF (ps) | 64.43 | 63.91 | 1.0082 | 115.74 | 113.83 | 1.0167 |
| A->SUM positive_unate rise_transition @ 0.02 pF (ps) | 200.21 | 200.57 | 0.9982 | 337.04 | 337.45 | 0.9988 |
| A->SUM positive_unate fall_transition @ 0.005 pF (ps) | 53.30 | 57.97 | 0.9194 | 111.29 | 119.37 | 0.9323 |
| A->SUM positive_unate fall_transition @ 0.02 pF (ps) | 107.41 | 111.13 | 0.9665 | 216.55 | 223.75 | 0.9678 |
| A->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 13.427 | 15.176 | 0.8847 | 11.496 | 12.475 | 0.9215 |
| A->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 38.113 | 39.841 | 0.9566 | 31.001 | 31.944 | 0.9705 |
| A->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 8.010 | 7.942 | 1.0086 | 7.459 | 7.009 | 1.0641 |
| A->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -15.880 | -15.982 | 0.9936 | -11.348 | -11.843 | 0.9582 |
| A->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 21.437 | 23.118 | 0.9273 | 18.955 | 19.484 | 0.9728 |
| A->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 22.233 | 23.859 | 0.9319 | 19.653 | 20.101 | 0.9777 |
| A->SUM negative_unate cell_rise @ 0.005 pF (ps) | 300.25 | 310.07 | 0.9683 | 592.02 | 630.02 | 0.9397 |
| A->SUM negative_unate cell_rise @ 0.02 pF (ps) | 402.01 | 411.33 | 0.9773 | 765.64 | 801.54 | 0.9552 |
| A->SUM negative_unate cell_fall @ 0.005 pF (ps) | 257.45 | 234.42 | 1.0982 | 581.81 | 515.71 | 1.1282 |
| A->SUM negative_unate cell_fall @ 0.02 pF (ps) | 309.19 | 285.50 | 1.0830 | 681.06 | 613.75 | 1.1097 |
| A->SUM negative_unate rise_transition @ 0.005 pF (ps) | 65.57 | 64.51 | 1.0164 | 118.43 | 115.12 | 1.0288 |
| A->SUM negative_unate rise_transition @ 0.02 pF (ps) | 200.80 | 200.55 | 1.0012 | 338.68 | 337.32 | 1.0040 |
| A->SUM negative_unate fall_transition @ 0.005 pF (ps) | 38.81 | 38.27 | 1.0141 | 77.45 | 78.00 | 0.9930 |
| A->SUM negative_unate fall_transition @ 0.02 pF (ps) | 89.45 | 89.06 | 1.0044 | 175.92 | 175.72 | 1.0012 |
| A->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 38.845 | 36.588 | 1.0617 | 32.421 | 30.493 | 1.0632 |
| A->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 63.490 | 61.235 | 1.0368 | 51.876 | 49.958 | 1.0384 |
| A->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 15.739 | 8.258 | 1.9059 | 14.362 | 7.786 | 1.8445 |
| A->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -8.191 | -15.685 | 0.5222 | -4.496 | -11.075 | 0.4060 |
| A->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 54.584 | 44.846 | 1.2171 | 46.782 | 38.280 | 1.2221 |
| A->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 55.299 | 45.550 | 1.2140 | 47.380 | 38.883 | 1.2185 |
| B->SUM positive_unate cell_rise @ 0.005 pF (ps) | 158.91 | 144.74 | 1.0979 | 304.05 | 276.24 | 1.1007 |
| B->SUM positive_unate cell_rise @ 0.02 pF (ps) | 260.56 | 245.83 | 1.0599 | 477.50 | 447.15 | 1.0679 |
| B->SUM positive_unate cell_fall @ 0.005 pF (ps) | 245.39 | 284.52 | 0.8625 | 535.03 | 626.08 | 0.8546 |
| B->SUM positive_unate cell_fall @ 0.02 pF (ps) | 309.69 | 350.75 | 0.8829 | 663.11 | 756.77 | 0.8762 |
| B->SUM positive_unate rise_transition @ 0.005 pF (ps) | 64.98 | 63.52 | 1.0231 | 117.06 | 112.97 | 1.0362 |
| B->SUM positive_unate rise_transition @ 0.02 pF (ps) | 200.66 | 200.23 | 1.0022 | 338.26 | 336.55 | 1.0051 |
| B->SUM positive_unate fall_transition @ 0.005 pF (ps) | 53.30 | 57.98 | 0.9193 | 111.28 | 119.37 | 0.9323 |
| B->SUM positive_unate fall_transition @ 0.02 pF (ps) | 107.39 | 111.14 | 0.9662 | 216.54 | 223.75 | 0.9678 |
| B->SUM positive_unate rise_energy @ 0.005 pF (fJ) | 14.808 | 14.562 | 1.0169 | 12.397 | 12.089 | 1.0255 |
| B->SUM positive_unate rise_energy @ 0.02 pF (fJ) | 39.472 | 39.251 | 1.0056 | 31.890 | 31.573 | 1.0101 |
| B->SUM positive_unate fall_energy @ 0.005 pF (fJ) | 9.288 | 7.517 | 1.2356 | 8.537 | 6.751 | 1.2645 |
| B->SUM positive_unate fall_energy @ 0.02 pF (fJ) | -14.591 | -16.410 | 0.8891 | -10.266 | -12.101 | 0.8484 |
| B->SUM positive_unate cycle_energy @ 0.005 pF (fJ) | 24.097 | 22.080 | 1.0914 | 20.933 | 18.840 | 1.1111 |
| B->SUM positive_unate cycle_energy @ 0.02 pF (fJ) | 24.881 | 22.841 | 1.0893 | 21.624 | 19.472 | 1.1105 |
| B->SUM negative_unate cell_rise @ 0.005 pF (ps) | 283.36 | 299.81 | 0.9451 | 563.59 | 608.54 | 0.9261 |
| B->SUM negative_unate cell_rise @ 0.02 pF (ps) | 384.94 | 401.20 | 0.9595 | 736.69 | 780.45 | 0.9439 |
| B->SUM negative_unate cell_fall @ 0.005 pF (ps) | 256.12 | 232.50 | 1.1016 | 572.09 | 505.64 | 1.1314 |
| B->SUM negative_unate cell_fall @ 0.02 pF (ps) | 307.86 | 283.57 | 1.0856 | 671.32 | 603.70 | 1.1120 |
| B->SUM negative_unate rise_transition @ 0.005 pF (ps) | 65.17 | 64.73 | 1.0067 | 117.48 | 115.66 | 1.0157 |
| B->SUM negative_unate rise_transition @ 0.02 pF (ps) | 200.40 | 200.84 | 0.9978 | 337.61 | 338.09 | 0.9986 |
| B->SUM negative_unate fall_transition @ 0.005 pF (ps) | 38.80 | 38.28 | 1.0135 | 77.44 | 78.01 | 0.9927 |
| B->SUM negative_unate fall_transition @ 0.02 pF (ps) | 89.45 | 89.07 | 1.0043 | 175.91 | 175.74 | 1.0010 |
| B->SUM negative_unate rise_energy @ 0.005 pF (fJ) | 36.506 | 35.743 | 1.0213 | 30.955 | 29.904 | 1.0352 |
| B->SUM negative_unate rise_energy @ 0.02 pF (fJ) | 61.191 | 60.362 | 1.0137 | 50.448 | 49.344 | 1.0224 |
| B->SUM negative_unate fall_energy @ 0.005 pF (fJ) | 14.426 | 8.741 | 1.6504 | 13.220 | 8.084 | 1.6354 |
| B->SUM negative_unate fall_energy @ 0.02 pF (fJ) | -9.502 | -15.205 | 0.6250 | -5.638 | -10.779 | 0.5231 |
| B->SUM negative_unate cycle_energy @ 0.005 pF (fJ) | 50.932 | 44.483 | 1.1450 | 44.176 | 37.988 | 1.1629 |
| B->SUM negative_unate cycle_energy @ 0.02 pF (fJ) | 51.689 | 45.158 | 1.1446 | 44.809 | 38.565 | 1.1619 |
| leakage A=0 B=0 (pW) | 19.330 | 23.381 | 0.8267 | 23.345 | 29.481 | 0.7919 |
| leakage A=0 B=1 (pW) | 29.577 | 32.054 | 0.9227 | 32.165 | 28.080 | 1.1454 |
| leakage A=1 B=0 (pW) | 21.257 | 27.402 | 0.7758 | 22.778 | 27.873 | 0.8172 |
| leakage A=1 B=1 (pW) | 31.901 | 27.141 | 1.1754 | 33.494 | 23.406 | 1.4310 |

Largest |ours / kit - 1|: tt: delays and transitions 21.9 %, cycle energy 21.7 %, input cap 9.4 %, leakage 22.4 %; ss: delays and transitions 21.7 %, cycle energy 22.2 %, input cap 8.3 %, leakage 43.1 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__ha_1.cdl): match.
<!-- inputs fc3874ed39f3f99e -->
