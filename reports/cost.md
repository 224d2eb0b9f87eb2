# Characterization cost, measured and projected

Written by `make cost` (`python -m viafinger cost`, viafinger/char/cost.py) on tree 49fc009, a host with 8 cores (`nproc` 2); the CPU figures were measured there in 71 s and change with the host. Counts do not: tests/test_cost.py re-derives every count below from the engines' code and the plan.

## Transients per cell and corner (counted)

An arc is one related pin with one sensitizing side vector. Per corner: characterization (tables + max_capacitance search + pin capacitance; the search modelled: rounds 1-3 and one settling round) is run by `make lib` and again by CI's reproduction; the bench is the independent Liberty bench; the report bench runs at tt and ss (max_capacitance at tt), four instances per transient.

| cell | drawn | arcs | tables | search | pin cap | leakage ops | CI reproduction | bench | report (tt+ss) | report max_cap |
|---|---|---|---|---|---|---|---|---|---|---|
| viafinger_hd__inv_1 | yes | 1 | 49 | 27 | 1 | 2 | 77 | 14 | 4 | 2 |
| viafinger_hd__fa_1 | yes | 18 | 882 | 390 | 3 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fa_2 | no | 18 | 882 | 390 | 3 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fa_4 | no | 18 | 882 | 390 | 3 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fahcon_1 | no | 18 | 882 | 390 | 3 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__ha_1 | yes | 6 | 294 | 138 | 2 | 4 | 434 | 80 | 14 | 8 |
| viafinger_hd__ha_2 | no | 6 | 294 | 138 | 2 | 4 | 434 | 80 | 14 | 8 |
| viafinger_hd__maj3_1 | yes | 6 | 294 | 132 | 3 | 8 | 429 | 81 | 16 | 7 |
| viafinger_hd__maj3_2 | no | 6 | 294 | 132 | 3 | 8 | 429 | 81 | 16 | 7 |
| viafinger_hd__xor2_1 | yes | 4 | 196 | 90 | 2 | 4 | 288 | 54 | 10 | 5 |
| viafinger_hd__xnor2_1 | no | 4 | 196 | 90 | 2 | 4 | 288 | 54 | 10 | 5 |
| viafinger_hd__xor3_1 | no | 12 | 588 | 258 | 3 | 8 | 174 | 159 | 28 | 13 |
| viafinger_hd__cmp42_1 | no | 144 | 7056 | 3042 | 5 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42_2 | no | 144 | 7056 | 3042 | 5 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42x_1 | no | 144 | 7056 | 3042 | 5 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42x_2 | no | 144 | 7056 | 3042 | 5 | 32 | 2030 | 1877 | 304 | 147 |
| **today's cells** (5) | | 35 | 1715 | 777 | 11 | 26 | 1489 | 466 | 84 | 42 |
| **the planned core** (16) | | 693 | 33957 | 14733 | 50 | 202 | 11717 | 9059 | 1488 | 723 |

Counts are per corner (each of tt, ss, ff) except the report bench's.
The search's count is modelled: its settling rounds depend on the simulated transitions (one round is the least; a second round on some pins adds up to the steering subset per pin).

## CPU per transient on this host (measured at tt)

| cell | from | characterizer (s) | bench (s) | bench model load per process (s) | report bench per transient (s) | report max_cap per transient (s) |
|---|---|---|---|---|---|---|
| viafinger_hd__inv_1 | measured | 0.0065 | 0.0133 | 3.25 | 0.338 | 0.219 |
| viafinger_hd__fa_1 | measured | 0.1621 | 0.3034 | 3.17 | 1.317 | 1.586 |
| viafinger_hd__fa_2 | viafinger_hd__fa_1 x 1 (fa_1's netlist with wider output FETs: the same nodes) | 0.1621 | 0.3034 | 3.17 | 1.317 | 1.586 |
| viafinger_hd__fa_4 | viafinger_hd__fa_1 x 1.2 (fa_1 with its output stages folded: more devices, the same nodes) | 0.1945 | 0.3641 | 3.17 | 1.580 | 1.903 |
| viafinger_hd__fahcon_1 | viafinger_hd__fa_1 x 1 (the mirror adder less one output inverter) | 0.1621 | 0.3034 | 3.17 | 1.317 | 1.586 |
| viafinger_hd__ha_1 | measured | 0.0723 | 0.1426 | 3.09 | 0.707 | 0.755 |
| viafinger_hd__ha_2 | viafinger_hd__ha_1 x 1 (ha_1's netlist with wider output FETs) | 0.0723 | 0.1426 | 3.09 | 0.707 | 0.755 |
| viafinger_hd__maj3_1 | measured | 0.0452 | 0.0929 | 3.16 | 0.614 | 0.657 |
| viafinger_hd__maj3_2 | viafinger_hd__maj3_1 x 1 (maj3_1's netlist with wider output FETs) | 0.0452 | 0.0929 | 3.16 | 0.614 | 0.657 |
| viafinger_hd__xor2_1 | measured | 0.0410 | 0.0794 | 3.29 | 0.675 | 0.680 |
| viafinger_hd__xnor2_1 | viafinger_hd__xor2_1 x 1 (xor2_1's devices, the output stage turned) | 0.0410 | 0.0794 | 3.29 | 0.675 | 0.680 |
| viafinger_hd__xor3_1 | viafinger_hd__fa_1 x 0.9 (about 24 FETs against fa_1's 28 (CPU per transient grows with the devices)) | 0.1459 | 0.2731 | 3.17 | 1.185 | 1.427 |
| viafinger_hd__cmp42_1 | viafinger_hd__fa_1 x 2.5 (two chained fa_1 (56 FETs): 0.26-0.59 s per transient against fa_1's 0.16-0.175 s (FACTS)) | 0.4052 | 0.7585 | 3.17 | 3.292 | 3.964 |
| viafinger_hd__cmp42_2 | viafinger_hd__fa_1 x 2.7 (cmp42_1 with its output stages folded) | 0.4376 | 0.8192 | 3.17 | 3.555 | 4.282 |
| viafinger_hd__cmp42x_1 | viafinger_hd__fa_1 x 2.5 (a merged XOR cell of about the chained cell's 56 FETs) | 0.4052 | 0.7585 | 3.17 | 3.292 | 3.964 |
| viafinger_hd__cmp42x_2 | viafinger_hd__fa_1 x 2.7 (cmp42x_1 with its output stages folded) | 0.4376 | 0.8192 | 3.17 | 3.555 | 4.282 |

The kit's whole model section (the bench's model-identity check loads it once per corner): 12.9 CPU-s per load.

## Projection (CPU seconds)

| | make lib's Liberty | reproduction | Liberty bench | report bench | largest group |
|---|---|---|---|---|---|
| today's cells | 809 | 316 | 382 | 127 | 75 |
| today's cells on 2 cores (wall) | 405 | 158 | 191 | 63 | |
| the planned core | 54,437 | 11,250 | 19,144 | 7,076 | 1,541 |
| the planned core on 2 cores (wall) | 27,218 | 5,625 | 9,572 | 3,538 | |

## On 2 cores

| | make lib's Liberty (CPU-s) | its wall (min) | make test's three modules (CPU-s) | make test (CPU-s) | make test's wall (min) |
|---|---|---|---|---|---|
| today's cells | 809 | 7 | 825 | 1,770 | 15 |
| the planned core | 54,437 | 454 | 37,471 | 38,416 | 320 |

make test beyond the three modules: 945 CPU-s (tree 4a9a005, 8-core host: every other module 855 + 64 CPU-s (pytest -n 3), make damage 26 CPU-s), held at today's figure for the planned core.

Wall time on 2 cores is the CPU divided by 2 (the test workers share the modules per cell and corner, `--dist loadgroup`; `make lib` runs its corners side by side), and never less than the largest single group. The bench's model-identity check (the whole model section once per corner and one cell's tables again) is in the bench column. The cases of each module (mutated Liberty and report copies) re-use the groups' simulations and are not counted.

