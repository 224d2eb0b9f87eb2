# Routability: the dense block and each cell's pin access

Written by `make routability` (`python -m viafinger.signoff.routability`) on tree d31eaee with uncommitted changes; the flows ran on tree b4ddf03 with uncommitted changes (kit twin) and b4ddf03 with uncommitted changes (ours), on 1 core(s) each, a host with 8 cores.

## The dense block beside its kit twin

`block/dense`: the routability block: every cell of ours at least 100 times (one-input cells 50), a multiplier-like carry-save array and a fixed-seed mesh between flops (viafinger/signoff/dense.py): xor2_1 x167, ha_1 x100, fa_1 x100, inv_1 x50, maj3_1 x100. The twin is the same netlist with each cell of ours replaced by its kit cell; both run with CORE_UTILIZATION and PLACE_DENSITY from `block/dense/config.mk`, the spec's seed and detailed routing capped at 8 iterations (the twin's count, 4, plus a margin of 4).

| dense block | kit twin | ours |
|---|---|---|
| iterations to 0 violations | 4 | 5 |
| violations after each iteration | 384, 130, 101, 0 | 532, 214, 170, 14, 0 |
| wirelength (um) | 32166 | 32635 |
| vias | 6115 | 6736 |
| Magic DRC errors | 0 | 0 |
| KLayout DRC errors | 0 | 0 |
| LVS | match | match |

(5 iterations at the most were run: the cap.)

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
