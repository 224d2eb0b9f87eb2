# The demonstration block: our cells beside the kit's

`block/csacc6` (a 6-bit carry-save accumulator with a two-stage ripple adder that resolves it and an odd parity bit, every cell of ours instantiated several times) through OpenROAD-flow-scripts (sky130hd) twice from one RTL, SDC, floorplan, placement density and seed: once with our cells (`ours`), once with the kit cell of the same name in each place (`kit`: `sky130_fd_sc_hd__fa_1`, `sky130_fd_sc_hd__ha_1`, `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__maj3_1`, `sky130_fd_sc_hd__xor2_1`). Both pass the block's gates: Magic and KLayout DRC 0 on the GDS merged with the kit GDS, LVS match (Magic extraction + netgen against a power-pin Verilog from 6_final.def), timing met at ss, ff and tt, each instance of the source kept with its cell in the final netlist (4 fa_1, 2 ha_1, 3 inv_1, 3 maj3_1, 15 xor2_1).

| figure | ours | kit | ours / kit |
|---|---|---|---|
| core area (um^2) | 3523.38 | 3523.38 | 1.000 |
| cell area without taps and fill (um^2) | 1353.80 | 1353.80 | 1.000 |
| worst setup slack at ss (ns) | 2.1574 | 1.7420 | 1.238 |
| worst hold slack at ff (ns) | 0.0781 | 0.0787 | 0.992 |
| total power at tt (mW) | 1.16677 | 1.11972 | 1.042 |
| internal power at tt (mW) | 0.81495 | 0.76956 | 1.059 |
| switching power at tt (mW) | 0.35177 | 0.35011 | 1.005 |
| leakage power at tt (nW) | 48.199 | 47.873 | 1.007 |
| wirelength (um) | 1256 | 1260 | 0.997 |

Where each figure comes from (`viafinger/signoff/block_report.py`): core area and cell area from the flow's final metrics (cell area: the standard-cell instance area less the tap cells; fill is not counted), wirelength from the detailed router's metric; the slacks and the power from the sign-off STA (OpenROAD, each corner with its own Liberty and OpenRCX rules: setup at ss, hold at ff, power at tt with OpenSTA's default activities at the SDC's clock: the total and its parts, internal, switching and leakage, from `report_power`'s Total row).

The power rows are the sign-off STA's `report_power` at tt, its Total row (OpenSTA's default activities at the SDC's clock, alike on both sides: one RTL, one SDC). Switching power is C*V^2/2 per toggle of each net, C the net's extracted wiring and the capacitance of the pins on it; internal power is each library's internal_power tables per toggle; leakage each library's leakage_power. Our Liberty (`viafinger.char`; the convention in the docstring of `viafinger/views/liberty.py`) now writes internal_power as the kit's does: per event, the cell's internal energy split equally over the k outputs the input change switches, plus C*V^2/2 on an output's rise and less it on its fall, each table point the mean over the pin's sensitizing side inputs; an input change that switches no output is the input pin's internal_power (maj3_1 only). Before, each output's table held the cell's whole energy of the event less C*V^2/2, the largest over the side inputs: total power at tt ours 1.27915 mW against the kit's 1.11972, 1.142 (this page on tree aa1bb70). Now ours 1.16677 mW against 1.11972, 1.042.

What is left of the difference, +0.04705 mW, by part: internal +0.04539 mW (1.059), switching +0.00166 mW (1.005), leakage +0.326 nW (1.007); leakage is 0.0041 % of our total. Switching power follows the wiring and the pins: the same activities on the same nets, the wire 0.997 of the kit's (the wirelength row), the pins' capacitance from each library; it comes out 1.005 of the kit's. Internal power holds 96 % of the difference. Every instance but ours is a kit cell in both blocks (flip-flops, buffers, the clock tree), placed and routed anew from the same seed, so the internal row sets our cells' internal_power tables against the kit's tables of the same cells, with what the new placement changes in the kit cells' slews and loads. The two are tables, not the cells: the end-to-end check of each Liberty against its cells simulated alike (`tests/test_power_e2e.py`; README, Internal power) prints the kit's Liberty against the kit's cells beside ours against ours, and where the kit's predicts less than its cell draws and ours does not, this row's difference holds that too. What each of our cells draws beside its kit cell, both simulated alike on one bench, is in its report (`reports/viafinger_hd__<cell>.md`).

Each figure is re-derived by `tests/blockfig.py` without those reports and compared within the tolerance beside it in `block_report.FIGURES` (tests/test_block.py for ours, tests/test_block_kit.py for kit): cell area as the sum of the LEF sizes of the final netlist's instances, core area from the DEF's rows, wirelength from the DEF's routed segments, slack, power and the power's parts from a separate standalone OpenSTA run on the final netlist and the sign-off SPEF of each corner.

Made by `python -m viafinger.signoff.block --report --cores 2` (what `make block` runs) on tree 86b8aee, a host with 8 cores (`nproc` 4): both flows with their sign-off, ours on 2 cores in 82 s, kit on 2 cores in 86 s. Regenerate: `make block`.
