# Characterization cost, measured and projected

Written by `make cost` (`python -m viafinger cost`, viafinger/char/cost.py) on tree 7c2391e, a host with 8 cores (`nproc` 2); the CPU figures were measured there in 56 s and change with the host. Counts do not: tests/test_cost.py re-derives every count below from the engines' code and the plan.

## Transients per cell and corner (counted)

An arc is one related pin with one sensitizing side vector. Per corner: characterization (tables + max_capacitance search + pin capacitance; the search modelled: rounds 1-3 and one settling round) is run by `make lib` and again by CI's reproduction; the bench is the independent Liberty bench; the report bench runs at tt and ss (max_capacitance at tt), two instances per transient (both loads), our cell at every side vector and the kit cell's fixed sample (its other figures are a committed fixture); CI's reproduction is the full characterization for a cell within the count of viafinger/char/repro.py, else its fixed list.

| cell | drawn | arcs | tables | search | pin cap | input power | leakage ops | CI reproduction | bench | report (tt+ss) | report max_cap |
|---|---|---|---|---|---|---|---|---|---|---|---|
| viafinger_hd__inv_1 | yes | 1 | 49 | 27 | 1 | 0 | 2 | 77 | 14 | 4 | 2 |
| viafinger_hd__fa_1 | yes | 18 | 882 | 390 | 3 | 0 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fa_2 | no | 18 | 882 | 390 | 3 | 0 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fa_4 | no | 18 | 882 | 390 | 3 | 0 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__fahcon_1 | no | 18 | 882 | 390 | 3 | 0 | 8 | 261 | 237 | 40 | 20 |
| viafinger_hd__ha_1 | yes | 6 | 294 | 138 | 2 | 0 | 4 | 92 | 80 | 14 | 8 |
| viafinger_hd__ha_2 | no | 6 | 294 | 138 | 2 | 0 | 4 | 92 | 80 | 14 | 8 |
| viafinger_hd__maj3_1 | yes | 6 | 294 | 132 | 3 | 42 | 8 | 132 | 105 | 16 | 7 |
| viafinger_hd__maj3_2 | no | 6 | 294 | 132 | 3 | 42 | 8 | 132 | 105 | 16 | 7 |
| viafinger_hd__xor2_1 | yes | 4 | 196 | 90 | 2 | 0 | 4 | 288 | 54 | 10 | 5 |
| viafinger_hd__xnor2_1 | no | 4 | 196 | 90 | 2 | 0 | 4 | 288 | 54 | 10 | 5 |
| viafinger_hd__xor3_1 | no | 12 | 588 | 258 | 3 | 0 | 8 | 174 | 159 | 28 | 13 |
| viafinger_hd__cmp42_1 | no | 144 | 7056 | 3042 | 5 | 0 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42_2 | no | 144 | 7056 | 3042 | 5 | 0 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42x_1 | no | 144 | 7056 | 3042 | 5 | 0 | 32 | 2030 | 1877 | 304 | 147 |
| viafinger_hd__cmp42x_2 | no | 144 | 7056 | 3042 | 5 | 0 | 32 | 2030 | 1877 | 304 | 147 |
| **today's cells** (5) | | 35 | 1715 | 777 | 11 | 42 | 26 | 850 | 490 | 84 | 42 |
| **the planned core** (16) | | 693 | 33957 | 14733 | 50 | 84 | 202 | 10439 | 9107 | 1488 | 723 |

Counts are per corner (each of tt, ss, ff) except the report bench's.
The search's count is modelled: its settling rounds depend on the simulated transitions (one round is the least; a second round on some pins adds up to the steering subset per pin).

## CPU per transient on this host (measured at tt)

| cell | from | characterizer (s) | bench (s) | bench model load per process (s) | report bench per transient (s) | report max_cap per transient (s) |
|---|---|---|---|---|---|---|
| viafinger_hd__inv_1 | measured | 0.0066 | 0.0075 | 3.21 | 0.234 | 0.253 |
| viafinger_hd__fa_1 | measured | 0.1486 | 0.1499 | 3.14 | 0.925 | 1.045 |
| viafinger_hd__fa_2 | viafinger_hd__fa_1 x 1 (fa_1's netlist with wider output FETs: the same nodes) | 0.1486 | 0.1499 | 3.14 | 0.925 | 1.045 |
| viafinger_hd__fa_4 | viafinger_hd__fa_1 x 1.2 (fa_1 with its output stages folded: more devices, the same nodes) | 0.1783 | 0.1799 | 3.14 | 1.109 | 1.254 |
| viafinger_hd__fahcon_1 | viafinger_hd__fa_1 x 1 (the mirror adder less one output inverter) | 0.1486 | 0.1499 | 3.14 | 0.925 | 1.045 |
| viafinger_hd__ha_1 | measured | 0.0686 | 0.0738 | 2.88 | 0.421 | 0.465 |
| viafinger_hd__ha_2 | viafinger_hd__ha_1 x 1 (ha_1's netlist with wider output FETs) | 0.0686 | 0.0738 | 2.88 | 0.421 | 0.465 |
| viafinger_hd__maj3_1 | measured | 0.0447 | 0.0467 | 2.97 | 0.375 | 0.444 |
| viafinger_hd__maj3_2 | viafinger_hd__maj3_1 x 1 (maj3_1's netlist with wider output FETs) | 0.0447 | 0.0467 | 2.97 | 0.375 | 0.444 |
| viafinger_hd__xor2_1 | measured | 0.0373 | 0.0402 | 2.81 | 0.299 | 0.369 |
| viafinger_hd__xnor2_1 | viafinger_hd__xor2_1 x 1 (xor2_1's devices, the output stage turned) | 0.0373 | 0.0402 | 2.81 | 0.299 | 0.369 |
| viafinger_hd__xor3_1 | viafinger_hd__fa_1 x 0.9 (about 24 FETs against fa_1's 28 (CPU per transient grows with the devices)) | 0.1337 | 0.1349 | 3.14 | 0.832 | 0.940 |
| viafinger_hd__cmp42_1 | viafinger_hd__fa_1 x 2.5 (two chained fa_1 (56 FETs): 0.26-0.59 s per transient against fa_1's 0.16-0.175 s (FACTS)) | 0.3715 | 0.3747 | 3.14 | 2.311 | 2.612 |
| viafinger_hd__cmp42_2 | viafinger_hd__fa_1 x 2.7 (cmp42_1 with its output stages folded) | 0.4012 | 0.4047 | 3.14 | 2.496 | 2.821 |
| viafinger_hd__cmp42x_1 | viafinger_hd__fa_1 x 2.5 (a merged XOR cell of about the chained cell's 56 FETs) | 0.3715 | 0.3747 | 3.14 | 2.311 | 2.612 |
| viafinger_hd__cmp42x_2 | viafinger_hd__fa_1 x 2.7 (cmp42x_1 with its output stages folded) | 0.4012 | 0.4047 | 3.14 | 2.496 | 2.821 |

The kit's whole model section (the bench's model-identity check loads it once per corner): 13.0 CPU-s per load.

## Projection (CPU seconds)

| | make lib's Liberty | reproduction | Liberty bench | report bench | largest group |
|---|---|---|---|---|---|
| today's cells | 755 | 187 | 239 | 83 | 39 |
| today's cells on 2 cores (wall) | 377 | 93 | 120 | 41 | |
| the planned core | 49,942 | 10,110 | 9,562 | 4,847 | 815 |
| the planned core on 2 cores (wall) | 24,971 | 5,055 | 4,781 | 2,424 | |

## On 2 cores

| | make lib's Liberty (CPU-s) | its wall (min) | make test's three modules (CPU-s) | make test (CPU-s) | make test's wall (min) |
|---|---|---|---|---|---|
| today's cells | 755 | 6 | 509 | 1,701 | 14 |
| the planned core | 49,942 | 416 | 24,520 | 25,712 | 214 |

## Budget

What checking the library may cost on 2 cores (BUDGET), beside what was measured (MEASURED, each with its run) or projected above; a figure past its limit is a row of UNMET.md (tests/test_cost.py).

| figure | limit (min) | figure (min) | from |
|---|---|---|---|
| make_test_2_cores | 15 | 16.5 | a clean clone of tree bb039a1 with an empty HOME, `.ci/run` under taskset -c 0,1 (8-core host, the other cores idle): make test 990 s, pytest 935 s (1654 passed) |
| core_make_test_2_cores | 50 | 214.3 | projected on this page (On 2 cores: the planned core) |
| make_lib_fresh_2_cores | 10 | 0.7 | a fresh clone of tree 49fc009: `HOME=$(mktemp -d) taskset -c 2,3 make lib`, the venv's creation included, 8-core host with other jobs; the Liberty, the report pages and the folding page found current, the tree unchanged after |

make test beyond the three modules: 1,192 CPU-s (a clean clone of tree 1ad3168, pytest -n 4 --junitxml under taskset -c 0-3, 8-core host: the test durations summed (JUnit) less the three modules, plus make damage (14 s)), held at today's figure for the planned core.

Wall time on 2 cores is the CPU divided by 2 (the test workers share the modules per cell and corner, `--dist loadgroup`; `make lib` runs its corners side by side), and never less than the largest single group. The bench's model-identity check (every device size of the library with the whole model section and with the cut, once per corner) is in the bench column. The cases of each module (mutated Liberty and report copies) re-use the groups' simulations and are not counted.

