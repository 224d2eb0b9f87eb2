# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
| `viafinger_hd__fa_1/width` | width of viafinger_hd__fa_1 | <= 15 sites (the library's aim, viafinger/library.yaml aims.width_sites; kit fa_1: 16) | 16 sites | the strip at the least pitches of the generator's rules (a)-(c) places in 15 sites (6.74 um of 6.90); its gate contacts need 0.50 um more (7.24 um): the inverters' contacts and A's beside each sit at one height between the inverters' wide diffusions (gaps of 0.43 and 0.425 um instead of 0.27), the 3-stack's contacts protrude into the uncontacted y2 and y3 and B's into the cobar node; fifteen sites need gates that jog in poly (reports/viafinger_hd__fa_1.md) |
| `viafinger_hd__ha_1/width` | width of viafinger_hd__ha_1 | < 10 sites (kit ha_1: 10) | 10 sites | the strip places in 9; the tenth widens the break so that A and B, on neighbouring router tracks, have access vias apart in x (in 9 sites 1 and 2 usable access points, the kit's worst pin 3: tests/cases/pinaccess/ha_1_nine_sites.patch, tests/test_pinaccess.py) |
| `viafinger_hd__maj3_1/width` | width of viafinger_hd__maj3_1 | < 8 sites (kit maj3_1: 8) | 8 sites | the strip places in 7; the eighth widens x2's n node so that C's access vias clear the Rn stub (in 7 sites 2 usable access points on C, the kit's worst pin 4) |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/tt` | worst internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, tt | <= kit ha_1 (22.423 fJ) | 27.293 fJ | the one-break order hangs the OAI21's t on sumb: it swings in the four arcs that switch both outputs; every swept sizing fails it (reports/viafinger_hd__ha_1.md, reports/data/viafinger_hd__ha_1_sweep.md) |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/tt` | worst internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, tt | <= kit ha_1 (22.833 fJ) | 27.668 fJ | as above |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.005pF/ss` | worst internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, ss | <= kit ha_1 (19.166 fJ) | 23.413 fJ | as above |
| `viafinger_hd__ha_1/worst_energy_per_transition@0.02pF/ss` | worst internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, ss | <= kit ha_1 (19.529 fJ) | 23.741 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/tt` | mean internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, tt | <= kit ha_1 (18.657 fJ) | 21.379 fJ | as above (the kit's t swings in the two SUM-only arcs, ours in the other four) |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/tt` | mean internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, tt | <= kit ha_1 (19.033 fJ) | 21.755 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.005pF/ss` | mean internal energy per output transition of viafinger_hd__ha_1, 0.005 pF, ss | <= kit ha_1 (15.917 fJ) | 18.490 fJ | as above |
| `viafinger_hd__ha_1/mean_energy_per_transition@0.02pF/ss` | mean internal energy per output transition of viafinger_hd__ha_1, 0.02 pF, ss | <= kit ha_1 (16.241 fJ) | 18.816 fJ | as above |
| `viafinger_hd__ha_1/mean_leakage/ss` | mean leakage over the input vectors of viafinger_hd__ha_1, ss | <= kit ha_1 (27.210 pW) | 27.945 pW | fails in every swept sizing; tt is 0.93x |
| `viafinger_hd__ha_1/worst_leakage/ss` | worst leakage over the input vectors of viafinger_hd__ha_1, ss | <= kit ha_1 (29.481 pW) | 33.494 pW | state A=B=1: t at sumb's level minus a threshold (the kit's at VGND); fails in every swept sizing; tt is 0.995x |
| `viafinger_hd__fa_1/met1_obs_area` | met1 OBS area of viafinger_hd__fa_1 (LEF) | <= kit fa_1 (0.6108 um2) | 0.6556 um2 | cobar's met1 on router track 5, its one OBS (the kit's fa_1 has one strap too): from an mcon on cobar's p run left of B's contact at column 2 to column 9's contact, 4.02 um between the mcons against the kit strap's 3.70 (README: The full adder; reports/routability.md) |
| `viafinger_hd__ha_1/met1_obs_area` | met1 OBS area of viafinger_hd__ha_1 (LEF) | <= kit ha_1 (0 um2) | 1.24 um2 | sumb's n-node riser SN and majb's Rn-MV-Rp are met1 (reports/viafinger_hd__ha_1.md): with this order t's li1 arch closes sumb's n node in; the kit draws ha_1 in li1 alone in 10 sites with bent gates |
| `viafinger_hd__ha_1/met1_tracks_blocked` | router met1 tracks blocked over more than half the width of viafinger_hd__ha_1 | <= kit ha_1 (0 of 6) | 1 of 6 | majb's Rp run |
| `viafinger_hd__ha_1/met1_tracks_taken` | router met1 tracks taken by OBS and the signal pins' met1 over more than half the width of viafinger_hd__ha_1 | <= kit ha_1 (0 of 6) | 1 | majb's Rp run (OBS; no pin of ha_1 carries met1) |
| `viafinger_hd__ha_1/met1_crossing` | the most router met1 tracks one met1 shape of viafinger_hd__ha_1 crosses | <= 1 (no met1 crosses a track it does not run along) | 6 | majb's Rn-MV-Rp: the riser MV from the n row's track to the p row's crosses all six, and SN's riser five |
| `viafinger_hd__maj3_1/met1_obs_area` | met1 OBS area of viafinger_hd__maj3_1 (LEF) | <= kit maj3_1 (0 um2) | 0.4852 um2 | x2's two met1 stubs (README: The majority cell), 0.46 um longer since the eighth site widened x2's n node for C's pin access |
| `viafinger_hd__xor2_1/met1_obs_area` | met1 OBS area of viafinger_hd__xor2_1 (LEF) | <= kit xor2_1 (0 um2) | 0.6596 um2 | nor's M0, from its p node at the left end down B's first gate and along to its gate contact, which X closes in (reports/viafinger_hd__xor2_1.md); y1p's met1 along the rail is gone (li1 under the break-end supply contact: the generator's rule (c)) |
| `viafinger_hd__xor2_1/met1_tracks_blocked` | router met1 tracks blocked over more than half the width of viafinger_hd__xor2_1 | <= kit xor2_1 (0 of 6) | 1 of 6 | M0's run along T0's line |
| `viafinger_hd__xor2_1/met1_tracks_taken` | router met1 tracks taken by OBS and the signal pins' met1 over more than half the width of viafinger_hd__xor2_1 | <= kit xor2_1 (0 of 6) | 1 | M0's run along T0's line (OBS; no pin of xor2_1 carries met1) |
| `viafinger_hd__xor2_1/met1_crossing` | the most router met1 tracks one met1 shape of viafinger_hd__xor2_1 crosses | <= 1 (no met1 crosses a track it does not run along) | 5 | nor's M0 runs down B's first gate from the p node at the left end to its gate contact |
| `viafinger_hd__inv_1/pin_access_Y` | usable access points of viafinger_hd__inv_1 pin Y | >= kit inv_1's worst pin (6) | 5 | Y's edge track and contacts give the router 5 places at some offsets; no redrawn Y is committed |
| `dense/route_at_twin_plus_1` | detailed-routing violations of the dense block with our cells after the kit twin's iterations plus 1 (5) | 0 (the twin: 0 after its 4) | 3 | ours reaches 0 after 7 iterations, within the cap of 8 (the twin's 4 plus 4; violations 565, 332, 247, 27, 3, 3, 0: reports/routability.md, `make routability` on tree 86b8aee, each flow on 1 core); before fa_1's redraw (issue 24) 2 were left after 5 and ours needed all 8; ha_1, maj3_1 and xor2_1 still take more met1 than their kit cells and inv_1's Y has fewer usable access points than the kit's worst pin (the rows above) |
| `viafinger_hd__fa_1/full_reproduction_in_ci` | full-table reproduction in CI of viafinger_hd__fa_1 | at most 300 transients per corner (viafinger/char/repro.py: REPRO) | 1275 transients per corner | its full characterization, about 230 CPU-s per corner on the 8-core host (reports/cost.md: 0.18 s per transient); CI re-simulates it at the fixed list (261 transients, 40 CPU-s at tt: `python -c 'from viafinger.char import repro; repro.reproduce("viafinger_hd__fa_1", "tt")'` under taskset -c 2, tree of this row's commit); its full tables are reproduced by `make lib FULL=1`; a value edited off the list is caught by the values key (tests/test_liberty.py::test_committed_values_are_the_characterizers) |
| `viafinger_hd__ha_1/full_reproduction_in_ci` | full-table reproduction in CI of viafinger_hd__ha_1 | at most 300 transients per corner (viafinger/char/repro.py: REPRO) | 434 transients per corner | its full characterization (about 32 CPU-s per corner on the 8-core host for ha_1, 23 for maj3_1: make test's durations on tree 13fd27e) is in make lib; CI re-simulates it at the fixed list (92 transients, 6.5 CPU-s at tt: `python -c 'from viafinger.char import repro; repro.reproduce("viafinger_hd__ha_1", "tt")'` under taskset -c 7, tree of this row's commit); the count went from 500 to 300 to bring make test on 2 cores toward its budget; its full tables are reproduced by `make lib FULL=1`; a value edited off the list is caught by the values key |
| `viafinger_hd__maj3_1/full_reproduction_in_ci` | full-table reproduction in CI of viafinger_hd__maj3_1 | at most 300 transients per corner (viafinger/char/repro.py: REPRO) | 471 transients per corner | its full characterization (about 32 CPU-s per corner on the 8-core host for ha_1, 23 for maj3_1: make test's durations on tree 13fd27e) is in make lib; CI re-simulates it at the fixed list (132 transients with the input pin power's 42, 6.0 s at tt: `python -c 'from viafinger.char import repro; repro.reproduce("viafinger_hd__maj3_1", "tt")'` under taskset -c 3, tree of this row's commit); the count went from 500 to 300 to bring make test on 2 cores toward its budget; its full tables are reproduced by `make lib FULL=1`; a value edited off the list is caught by the values key |
| `budget/make_test_2_cores` | `make test` on 2 cores for today's cells | at most 15 min (viafinger/char/cost.py BUDGET) | 16.5 min | a clean clone of tree bb039a1, `.ci/run` under taskset -c 0,1, the host's other cores idle (reports/cost.md, Budget): 990 s, pytest 935 s, 1654 passed; 1079 s on tree 54fde31 (issue 18: the end-to-end power check and the input pin power runs added), 1002 s on tree 1ad3168, 1323 s on tree 49fc009; since 54fde31 the pin access of our cells is recorded and keyed (tests/test_pinaccess.py alone on cores 6,7: 255 s on tree 54fde31, 92 s after) and fa_1's redraw brought the dense block's flow from 8 to 7 routing iterations; the routability flow with our cells, the demonstration block and the Liberty bench are the largest groups left |
| `budget/core_make_test_2_cores` | `make test` on 2 cores projected for the planned 16-cell core, every gate | at most 50 min (viafinger/char/cost.py BUDGET) | 214.3 min | reports/cost.md (make cost on tree 7c2391e, taskset -c 0,1, the host's other cores idle; on tree 19af14d, other cores busy, two runs a minute apart gave 257.1 and 316.3, tree 14661e4 234.5: the per-transient CPU moves by up to 40 % with the host's load, the counts grew by the input pin power runs, 84 in the core): the four 4:2 compressors hold 576 of the core's 693 arcs; since 346.1 min the bench's table points run at reltol 5e-5, the reproduction is in full only within 300 transients a corner and the report bench runs one process per cell and side; the cheaper side vectors were measured and not adopted (README: the bench; no proof within 0.05 % at a cost below today's), and the rest of make test is the JUnit record of tree 1ad3168 (1192 CPU-s) |
| `plan/viafinger_hd__fa_2` | cell viafinger_hd__fa_2: full adder, drive 2 (nearest kit cell sky130_fd_sc_hd__fa_2) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__fa_4` | cell viafinger_hd__fa_4: full adder, drive 4 (nearest kit cell sky130_fd_sc_hd__fa_4) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__fahcon_1` | cell viafinger_hd__fahcon_1: full adder with inverted carry out (nearest kit cell sky130_fd_sc_hd__fahcon_1) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__ha_2` | cell viafinger_hd__ha_2: half adder, drive 2 (nearest kit cell sky130_fd_sc_hd__ha_2) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__maj3_2` | cell viafinger_hd__maj3_2: 3-input majority, drive 2 (nearest kit cell sky130_fd_sc_hd__maj3_2) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__xnor2_1` | cell viafinger_hd__xnor2_1: 2-input XNOR (nearest kit cell sky130_fd_sc_hd__xnor2_1) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__xor3_1` | cell viafinger_hd__xor3_1: 3-input XOR (nearest kit cell sky130_fd_sc_hd__xor3_1) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__cmp42_1` | cell viafinger_hd__cmp42_1: 4:2 compressor as two chained adders, drive 1 (nearest kit cell none: the kit has no such cell) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__cmp42_2` | cell viafinger_hd__cmp42_2: 4:2 compressor as two chained adders, drive 2 (nearest kit cell none: the kit has no such cell) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__cmp42x_1` | cell viafinger_hd__cmp42x_1: 4:2 compressor as a merged XOR cell, drive 1 (nearest kit cell none: the kit has no such cell) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/viafinger_hd__cmp42x_2` | cell viafinger_hd__cmp42x_2: 4:2 compressor as a merged XOR cell, drive 2 (nearest kit cell none: the kit has no such cell) | registered and through every sign-off step (DRC, LVS, views, Liberty, report) | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/mult8x8` | block mult8x8: the demonstration 8x8 unsigned multiplier (partial products reduced by the 4:2 compressors and full adders), beside the same design in kit cells | block/mult8x8/config.mk, through the flow and its sign-off | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/cmp42_x1_x4_swapped` | planted fault cmp42_x1_x4_swapped: x1 and x4 swapped on the 4:2 compressor, whose carry output does not depend on x4 | tests/cases/faults/cmp42_x1_x4_swapped.patch, applied to a copy and caught by a gate | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/fa_inverted_inputs` | next release fa_inverted_inputs: 3:2 counters with inverted inputs | a registered cell matching viafinger_hd__fai* | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/c53` | next release c53: 5:3 counters | a registered cell matching viafinger_hd__c53* | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/hvt_only` | next release hvt_only: hvt-only low-leakage versions of the core | a registered cell matching viafinger_hd__*_lp* | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
| `plan/guard_ringed` | next release guard_ringed: guard-ringed versions of the core | a registered cell matching viafinger_hd__*_gr* | 0 (not built) | planned in viafinger/plan.yaml; not built yet |
