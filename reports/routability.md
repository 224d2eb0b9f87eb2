# Routability: the dense block, the array multiplier and each cell's pin access

Written by `make routability` (`python -m viafinger.signoff.routability`) on tree 86b8aee with uncommitted changes; the flows ran on tree 86b8aee, 86b8aee with uncommitted changes, each on 1 core(s), 2 at once, a host with 8 cores (`nproc` 2); the whole command took 580 s.

## The dense block beside its kit twin

`block/dense`: the routability block: every cell of ours at least 100 times (one-input cells 50), a multiplier-like carry-save array and a fixed-seed mesh between flops (viafinger/signoff/dense.py): xor2_1 x167, ha_1 x100, fa_1 x100, inv_1 x50, maj3_1 x100. The twin is the same netlist with each cell of ours replaced by its kit cell; both run with CORE_UTILIZATION and PLACE_DENSITY from `block/dense/config.mk`, the spec's seed and detailed routing capped at 8 iterations (the twin's count, 4, plus a margin of 4).

| dense block | kit twin | ours |
|---|---|---|
| iterations to 0 violations | 4 | 7 |
| violations after each iteration | 384, 130, 101, 0 | 565, 332, 247, 27, 3, 3, 0 |
| violations after 5 iterations (the twin's 4 plus 1) | 0 | 3 |
| wirelength (um) | 32166 | 32397 |
| vias | 6115 | 6844 |
| Magic DRC errors | 0 | 0 |
| KLayout DRC errors | 0 | 0 |
| LVS | match | match |

(7 iterations at the most were run; the cap: 8.)

Ours after the twin's iterations plus 1 not at 0 violations is a row of `UNMET.md` (`dense/route_at_twin_plus_1`); violations left at the cap, a DRC error or an LVS problem fail the gate (tests/test_dense.py).

## The array multiplier beside its kit twin

`block/amul8x16`: the routability gate's 8 x 16 unsigned array multiplier: a carry-save array of our full and half adders and a ripple-carry merging row, its partial products kit and2_1, between two flop stages (viafinger/signoff/amul.py, proved equal to a*b): sky130_fd_sc_hd__and2_1 x128, ha_1 x16, fa_1 x104. The twin is the same netlist with each cell of ours replaced by its kit cell; both run with CORE_UTILIZATION and PLACE_DENSITY from `block/amul8x16/config.mk` (the dense block's), the spec's seed and detailed routing capped at 21 iterations (the flow's limit for a block, block.ROUTE_ITERATIONS; the twin's count is measured).

Proved equal to a*b (`amul.prove`: Yosys, the cells' functions from the tt Liberty, the flops turned into ports, one SAT proof per value of a_r): 256 of 256 cases proved, 0 failed, in 178 s; its twin equal to it (`amul.prove_same`).

| array multiplier | kit twin | ours |
|---|---|---|
| iterations to 0 violations | 2 | 4 |
| violations after each iteration | 28, 0 | 51, 7, 13, 0 |
| violations after 3 iterations (the twin's 2 plus 1) | 0 | 13 |
| wirelength (um) | 7076 | 7548 |
| vias | 2352 | 2412 |
| Magic DRC errors | 0 | 0 |
| KLayout DRC errors | 0 | 0 |
| LVS | match | match |

(4 iterations at the most were run; the cap: 21.)

## Detailed routing's time and memory

The flow's 5_2_route step (detailed routing, with reading and writing the database) as the flow measured it (its `Elapsed time` and `Peak memory` line), this run's flows.

| routing cost of block | variant | detailed routing (s) | peak memory (MB) | whole flow (s) |
|---|---|---|---|---|
| dense | kit | 134 | 613 | 229 |
| dense | ours | 174 | 1077 | 275 |
| amul8x16 | kit | 34 | 600 | 115 |
| amul8x16 | ours | 28 | 601 | 108 |

## met1 each cell takes from the router

From each LEF, counted alike for ours and the kit's (`viafinger/signoff/pinaccess.py`): the met1 OBS area; the router's horizontal met1 tracks between the rails whose wire band OBS covers over more than half the cell's width (blocked), and those OBS and the signal pins' met1 together cover so (taken); the most tracks one met1 shape off the rails crosses.

| met1 of cell | met1 OBS (um2) | tracks blocked | tracks taken | crossing | kit cell | its met1 OBS (um2) | its tracks blocked | its tracks taken | its crossing |
|---|---|---|---|---|---|---|---|---|---|
| viafinger_hd__fa_1 | 0.66 | 1 of 6 | 3 | 1 | sky130_fd_sc_hd__fa_1 | 0.61 | 1 of 6 | 3 | 1 |
| viafinger_hd__ha_1 | 1.24 | 1 of 6 | 1 | 6 | sky130_fd_sc_hd__ha_1 | 0.00 | 0 of 6 | 0 | 0 |
| viafinger_hd__inv_1 | 0.00 | 0 of 6 | 0 | 0 | sky130_fd_sc_hd__inv_1 | 0.00 | 0 of 6 | 0 | 0 |
| viafinger_hd__maj3_1 | 0.49 | 0 of 6 | 0 | 1 | sky130_fd_sc_hd__maj3_1 | 0.00 | 0 of 6 | 0 | 0 |
| viafinger_hd__xor2_1 | 0.66 | 1 of 6 | 1 | 5 | sky130_fd_sc_hd__xor2_1 | 0.00 | 0 of 6 | 0 | 0 |

## Pin access

OpenROAD's `pin_access`, every cell alone at each of 34 placements (R0 and MY at every site offset against the tracks; an FS row's MX and R180 meet the same tracks mirrored): per pin the access points the detailed router keeps and, of those, the ones usable when every pin of the cell is connected, each the least over the placements.

| pin access of cell | pin | access points | usable | kit cell's worst pin, usable | short |
|---|---|---|---|---|---|
| viafinger_hd__fa_1 | A | 12 | 11 | 3 | no |
| viafinger_hd__fa_1 | B | 6 | 6 | 3 | no |
| viafinger_hd__fa_1 | CIN | 4 | 4 | 3 | no |
| viafinger_hd__fa_1 | COUT | 5 | 5 | 3 | no |
| viafinger_hd__fa_1 | SUM | 5 | 5 | 3 | no |
| sky130_fd_sc_hd__fa_1 | A 10/10, B 12/11, CIN 4/4, COUT 3/3, SUM 6/6 (access points / usable) | | | | |
| viafinger_hd__ha_1 | A | 3 | 3 | 3 | no |
| viafinger_hd__ha_1 | B | 3 | 3 | 3 | no |
| viafinger_hd__ha_1 | COUT | 5 | 5 | 3 | no |
| viafinger_hd__ha_1 | SUM | 12 | 12 | 3 | no |
| sky130_fd_sc_hd__ha_1 | A 9/9, B 3/3, COUT 4/4, SUM 6/6 (access points / usable) | | | | |
| viafinger_hd__inv_1 | A | 8 | 8 | 6 | no |
| viafinger_hd__inv_1 | Y | 5 | 5 | 6 | yes |
| sky130_fd_sc_hd__inv_1 | A 16/16, Y 6/6 (access points / usable) | | | | |
| viafinger_hd__maj3_1 | A | 6 | 6 | 4 | no |
| viafinger_hd__maj3_1 | B | 6 | 6 | 4 | no |
| viafinger_hd__maj3_1 | C | 10 | 10 | 4 | no |
| viafinger_hd__maj3_1 | X | 12 | 12 | 4 | no |
| sky130_fd_sc_hd__maj3_1 | A 4/4, B 4/4, C 8/8, X 5/5 (access points / usable) | | | | |
| viafinger_hd__xor2_1 | A | 12 | 12 | 2 | no |
| viafinger_hd__xor2_1 | B | 4 | 4 | 2 | no |
| viafinger_hd__xor2_1 | X | 5 | 5 | 2 | no |
| sky130_fd_sc_hd__xor2_1 | A 4/4, B 3/2, X 3/3 (access points / usable) | | | | |
