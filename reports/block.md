# The demonstration block: our cells beside the kit's

`block/csacc6` (a 6-bit carry-save accumulator with a two-stage ripple adder that resolves it and an odd parity bit, every cell of ours instantiated several times) through OpenROAD-flow-scripts (sky130hd) twice from one RTL, SDC, floorplan, placement density and seed: once with our cells (`ours`), once with the kit cell of the same name in each place (`kit`: `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__ha_1`, `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__maj3_1`, `sky130_fd_sc_hd__xor2_1`). Both pass the block's gates: Magic and KLayout DRC 0 on the GDS merged with the kit GDS, LVS match (Magic extraction + netgen against a power-pin Verilog from 6_final.def), timing met at ss, ff and tt, each instance of the source kept with its cell in the final netlist (4 fa_1, 2 ha_1, 3 inv_1, 3 maj3_1, 15 xor2_1).

| figure | ours | kit | ours / kit |
|---|---|---|---|
| core area (um^2) | 3523.38 | 3523.38 | 1.000 |
| cell area without taps and fill (um^2) | 1346.29 | 1353.80 | 0.994 |
| worst setup slack at ss (ns) | 2.1444 | 1.7420 | 1.231 |
| worst hold slack at ff (ns) | 0.0892 | 0.0787 | 1.133 |
| total power at tt (mW) | 1.27915 | 1.11972 | 1.142 |
| wirelength (um) | 1250 | 1260 | 0.992 |

Where each figure comes from (`viafinger/signoff/block_report.py`): core area and cell area from the flow's final metrics (cell area: the standard-cell instance area less the tap cells; fill is not counted), wirelength from the detailed router's metric; the slacks and the power from the sign-off STA (OpenROAD, each corner with its own Liberty and OpenRCX rules: setup at ss, hold at ff, power at tt with OpenSTA's default activities at the SDC's clock).

The power is STA's: switching power from the extracted wiring and the pins' capacitance, internal power from each library's internal_power tables. Ours come from `viafinger.char` (each table point the largest over the pin's sensitizing side inputs, the cell's whole supply energy less C*V^2/2), the kit's from its own characterization, so the power row compares the two libraries' tables as much as the cells; each cell's energy beside its kit cell on one bench is in its report (`reports/viafinger_hd__<cell>.md`).

Each figure is re-derived by `tests/blockfig.py` without those reports and compared within the tolerance beside it in `block_report.FIGURES` (tests/test_block.py for ours, tests/test_block_kit.py for kit): cell area as the sum of the LEF sizes of the final netlist's instances, core area from the DEF's rows, wirelength from the DEF's routed segments, slack and power from a separate standalone OpenSTA run on the final netlist and the sign-off SPEF of each corner.

Regenerate: `make block` (both flows and their sign-off, then this page).
