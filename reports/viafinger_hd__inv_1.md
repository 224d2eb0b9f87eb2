# viafinger_hd__inv_1

The inverter (the textbook's example 2-5), the smoke test. Function Y = !A; inputs A; drive 1; 3 sites (1.38 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__inv_1 (3 sites).

(CellDef.notes: sites 3, wn 0.65, wp 1.0.)

![layout of viafinger_hd__inv_1](img/viafinger_hd__inv_1.png)

## Layout

1 gate column, left to right; pitch = distance from the previous gate centre (the first: from the left cell edge); the diffusion between a gate and the one before it is contacted, left uncontacted (a node joining two series devices only) or broken.

| column | gate | pitch (um) | diffusion before it |
|---:|---|---:|---|
| 1 | A | 0.690 | cell edge |

Pitches: 0 contacted, 0 uncontacted, 0 breaks. Sum of the pitches plus 0.690 um from the last gate to the right edge: 1.380 um; 3 sites = 1.38 um.

One site less (2 sites = 0.92 um) does not fit: one contacted finger needs 0.67 um of diffusion (0.04 + 0.17 + 0.05 + 0.15 + 0.05 + 0.17 + 0.04) plus 0.135 um (half the 0.27 diff spacing) to each cell edge: 0.94 um > 0.92 um.

met1 inside the cell: none (the rails aside).

## Against sky130_fd_sc_hd__inv_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__inv_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side, one ngspice session per arc and corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. 1 arc: every input to every output under every sensitizing side-input vector (1 timing arc by input, output and sense). Ratio = ours / kit.

### Aims

| aim | corner | ours | kit | ratio | target | status |
|---|---|---:|---:|---:|---|---|
| worst delay @ 0.005 pF (ps) | tt | 95.04 | 95.53 | 0.9948 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | tt | 194.85 | 195.37 | 0.9973 | ratio <= 1 | met |
| worst delay @ 0.005 pF (ps) | ss | 132.62 | 133.91 | 0.9903 | ratio <= 1 | met |
| worst delay @ 0.02 pF (ps) | ss | 300.06 | 301.46 | 0.9954 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | tt | 74.24 | 74.65 | 0.9945 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | tt | 148.29 | 148.67 | 0.9974 | ratio <= 1 | met |
| mean delay @ 0.005 pF (ps) | ss | 110.30 | 111.28 | 0.9912 | ratio <= 1 | met |
| mean delay @ 0.02 pF (ps) | ss | 233.67 | 234.71 | 0.9956 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | tt | 2.793 | 2.897 | 0.9641 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | tt | 3.125 | 3.235 | 0.9661 | ratio <= 1 | met |
| worst energy per transition @ 0.005 pF (fJ) | ss | 2.596 | 2.713 | 0.9568 | ratio <= 1 | met |
| worst energy per transition @ 0.02 pF (fJ) | ss | 2.845 | 2.972 | 0.9573 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | tt | 2.793 | 2.897 | 0.9641 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | tt | 3.125 | 3.235 | 0.9661 | ratio <= 1 | met |
| mean energy per transition @ 0.005 pF (fJ) | ss | 2.596 | 2.713 | 0.9568 | ratio <= 1 | met |
| mean energy per transition @ 0.02 pF (fJ) | ss | 2.845 | 2.972 | 0.9573 | ratio <= 1 | met |
| mean leakage (pW) | tt | 4.074 | 4.074 | 1.0000 | ratio <= 1 | met |
| mean leakage (pW) | ss | 5.679 | 5.679 | 1.0000 | ratio <= 1 | met |
| worst leakage (pW) | tt | 4.727 | 4.727 | 1.0000 | ratio <= 1 | met |
| worst leakage (pW) | ss | 5.972 | 5.972 | 1.0000 | ratio <= 1 | met |
| input cap A (fF) | tt | 2.4486 | 2.5458 | 0.9618 | ratio <= 1.1 | met |
| input cap A (fF) | ss | 2.5608 | 2.7099 | 0.9450 | ratio <= 1.1 | met |
| max_capacitance Y (pF) | tt | 0.1596 | 0.1596 | 1.0000 | ratio >= 0.95 | met |

Every aim is met.

Worst and mean delay: over every arc, side vector and both edges (cell_rise and cell_fall) at one corner and load. Energy per transition: (rise_energy + fall_energy) / 2 of one arc and side vector (the internal energy per output transition), worst and mean over them. Leakage: mean and worst over the input vectors. Input cap of a pin: mean over rise and fall and over every arc of the pin. max_capacitance of an output, at tt_025C_1v80: the largest load at which the worst output transition (rise or fall, over the 7 index_1 input transitions of the spec and every sensitizing side input) reaches 1.5 ns, rounded down to 0.0001 pF; both cells on the same bench. A ratio meets its target when, rounded to 4 decimals as printed, it satisfies the relation.

### Figures

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 3 | 3 | 1.0000 | 3 | 3 | 1.0000 |
| nfet W total (um) | 0.65 | 0.65 | 1.0000 | 0.65 | 0.65 | 1.0000 |
| pfet W total (um) | 1.00 | 1.00 | 1.0000 | 1.00 | 1.00 | 1.0000 |
| cell_rise @ 0.005 pF (ps) | 95.04 | 95.53 | 0.9948 | 132.62 | 133.91 | 0.9903 |
| cell_rise @ 0.02 pF (ps) | 194.85 | 195.37 | 0.9973 | 300.06 | 301.46 | 0.9954 |
| cell_fall @ 0.005 pF (ps) | 53.44 | 53.77 | 0.9938 | 87.99 | 88.65 | 0.9926 |
| cell_fall @ 0.02 pF (ps) | 101.73 | 101.97 | 0.9976 | 167.28 | 167.97 | 0.9959 |
| rise_transition @ 0.005 pF (ps) | 62.41 | 62.86 | 0.9929 | 100.12 | 101.21 | 0.9893 |
| rise_transition @ 0.02 pF (ps) | 197.87 | 198.39 | 0.9973 | 329.61 | 330.69 | 0.9967 |
| fall_transition @ 0.005 pF (ps) | 38.33 | 38.46 | 0.9966 | 49.48 | 49.81 | 0.9935 |
| fall_transition @ 0.02 pF (ps) | 81.76 | 81.94 | 0.9978 | 150.91 | 151.41 | 0.9967 |
| rise_energy @ 0.005 pF (fJ) | 14.878 | 15.032 | 0.9898 | 12.417 | 12.636 | 0.9827 |
| rise_energy @ 0.02 pF (fJ) | 39.483 | 39.643 | 0.9960 | 31.869 | 32.100 | 0.9928 |
| fall_energy @ 0.005 pF (fJ) | -9.292 | -9.238 | 1.0059 | -7.225 | -7.210 | 1.0021 |
| fall_energy @ 0.02 pF (fJ) | -33.233 | -33.174 | 1.0018 | -26.178 | -26.156 | 1.0009 |
| cycle_energy @ 0.005 pF (fJ) | 5.586 | 5.794 | 0.9641 | 5.192 | 5.426 | 0.9568 |
| cycle_energy @ 0.02 pF (fJ) | 6.250 | 6.469 | 0.9661 | 5.691 | 5.944 | 0.9573 |
| leakage A=0 (pW) | 3.421 | 3.421 | 1.0000 | 5.385 | 5.385 | 1.0000 |
| leakage A=1 (pW) | 4.727 | 4.727 | 1.0000 | 5.972 | 5.972 | 1.0000 |

Largest |ours / kit - 1|: tt: delays and transitions 0.7 %, cycle energy 3.6 %, input cap 3.8 %, leakage 0.0 %; ss: delays and transitions 1.1 %, cycle energy 4.3 %, input cap 5.5 %, leakage 0.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, the leakage of the state after the edge removed (DC leakage power x window), and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; tests/test_report.py re-measures every figure of ours with its own deck (tests/report_bench/) and checks the kit cell's against fixtures that deck wrote (tests/fixtures/report_kit/: their inputs hashed, a fixed sample simulated again).

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__inv_1.cdl): match.
<!-- inputs fd52dec824d9769e -->
