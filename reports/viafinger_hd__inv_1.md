# viafinger_hd__inv_1

The inverter (the textbook's example 2-5), the smoke test. Function Y = !A; inputs A; drive 1; 3 sites (1.38 um) x 2.72 um. Nearest kit cell: sky130_fd_sc_hd__inv_1 (3 sites).

Sizing: nfet 0.65 / pfet 1.00 um, the kit inv_1's, so the comparison with sky130_fd_sc_hd__inv_1 is at equal drive and input load. Width: a single finger needs 0.67 um of diffusion (0.04 + 0.17 + 0.05 + 0.15 + 0.05 + 0.17 + 0.04) plus 0.135 um to each cell edge (half the 0.27 diff spacing), 0.94 um: just over 2 sites (0.92), so 3 sites.
(CellDef.notes: sites 3, wn 0.65, wp 1.0.)

![layout of viafinger_hd__inv_1](img/viafinger_hd__inv_1.png)

## Against sky130_fd_sc_hd__inv_1

Both cells C-only extracted by Magic the same way (ours: build/ext/<corner>/viafinger_hd__inv_1.spice; the kit cell from the kit GDS with the same cell_rc style), simulated side by side in one ngspice session per corner (tt = tt_025C_1v80, ss = ss_100C_1v60; libs.tech/ngspice models), input transition 0.1 ns (20-80 %, linear ramp), loads 0.005 and 0.02 pF. Ratio = ours / kit.

| figure | ours tt | kit tt | ratio tt | ours ss | kit ss | ratio ss |
|---|---:|---:|---:|---:|---:|---:|
| width (sites) | 3 | 3 | 1.0000 | 3 | 3 | 1.0000 |
| nfet W total (um) | 0.65 | 0.65 | 1.0000 | 0.65 | 0.65 | 1.0000 |
| pfet W total (um) | 1.00 | 1.00 | 1.0000 | 1.00 | 1.00 | 1.0000 |
| cell_rise @ 0.005 pF (ps) | 95.36 | 95.54 | 0.9981 | 133.51 | 133.93 | 0.9969 |
| cell_rise @ 0.02 pF (ps) | 195.20 | 195.38 | 0.9991 | 301.06 | 301.48 | 0.9986 |
| cell_fall @ 0.005 pF (ps) | 53.66 | 53.78 | 0.9977 | 88.46 | 88.66 | 0.9977 |
| cell_fall @ 0.02 pF (ps) | 101.90 | 101.98 | 0.9992 | 167.78 | 167.98 | 0.9988 |
| rise_transition @ 0.005 pF (ps) | 62.63 | 62.83 | 0.9968 | 100.70 | 101.19 | 0.9951 |
| rise_transition @ 0.02 pF (ps) | 198.15 | 198.39 | 0.9988 | 330.19 | 330.69 | 0.9985 |
| fall_transition @ 0.005 pF (ps) | 38.35 | 38.42 | 0.9982 | 49.59 | 49.77 | 0.9964 |
| fall_transition @ 0.02 pF (ps) | 81.83 | 81.91 | 0.9990 | 151.17 | 151.40 | 0.9985 |
| rise_energy @ 0.005 pF (fJ) | 14.971 | 15.034 | 0.9958 | 12.572 | 12.638 | 0.9948 |
| rise_energy @ 0.02 pF (fJ) | 39.583 | 39.646 | 0.9984 | 32.036 | 32.102 | 0.9980 |
| fall_energy @ 0.005 pF (fJ) | -9.263 | -9.239 | 1.0026 | -7.234 | -7.209 | 1.0034 |
| fall_energy @ 0.02 pF (fJ) | -33.198 | -33.174 | 1.0007 | -26.179 | -26.155 | 1.0009 |
| cycle_energy @ 0.005 pF (fJ) | 5.708 | 5.795 | 0.9850 | 5.339 | 5.428 | 0.9835 |
| cycle_energy @ 0.02 pF (fJ) | 6.385 | 6.472 | 0.9866 | 5.857 | 5.947 | 0.9849 |
| input cap A (fF) | 2.5352 | 2.5457 | 0.9959 | 2.6944 | 2.7098 | 0.9943 |
| leakage A=0 (pW) | 3.421 | 3.421 | 1.0000 | 5.385 | 5.385 | 1.0000 |
| leakage A=1 (pW) | 4.727 | 4.727 | 1.0000 | 5.972 | 5.972 | 1.0000 |

Largest |ours / kit - 1|: tt: delays and transitions 0.3 %, cycle energy 1.5 %, input cap 0.4 %, leakage 0.0 %; ss: delays and transitions 0.5 %, cycle energy 1.7 %, input cap 0.6 %, leakage 0.0 %.

Definitions: delays 50 % input to 50 % output; transitions 20-80 % of the output; energy = energy drawn from VPWR (with VPB) in the 5 ns window of the output edge, leakage removed, and the load's C*V^2/2 removed on either edge (internal energy in the kit Liberty's rise_power / fall_power convention: positive on the rise, negative on the fall); cycle_energy = rise + fall (+ C*V^2 switching energy = the supply's energy per cycle); input cap = input charge over an edge / V at 0.005 pF, mean of rise and fall; leakage = V x DC supply current per input state. Width in sites from the outline 236/0 (ours) and areaid.sc 81/4 (kit) in the GDS; W from the extracted netlists. Bench: viafinger.char.compare; every figure is re-measured by tests/test_report.py with its own deck.

## Sign-off

Magic drc(full) in the tapped two-row context: 0 errors; kit KLayout deck (feol, beol, offgrid): 0 errors; layer checks: 0 errors; LVS (netgen, Magic extraction vs cdl/viafinger_hd__inv_1.cdl): match.
