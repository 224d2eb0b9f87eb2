# ORFS's gcd with viafinger_hd

Written by `make gcd` (`python -m viafinger.signoff.gcd`) on tree 49fc009, NUM_CORES=2 on a host with 8 cores. The design is `$FLOW_HOME/designs/sky130hd/gcd` as OpenROAD-flow-scripts ships it; `ours` includes its config.mk and adds the README's three lines after it, `kit` includes it alone. The figures are the flow's own (6_report.json, the final netlist), not re-derived.

| figure | kit | ours |
|---|---|---|
| standard-cell area, taps in, fill out (um2) | 5211.25 | 4341.66 |
| standard cells | 543 | 467 |
| worst setup slack (ns) | -1.53076 | -1.78501 |
| total negative setup slack (ns) | -69.9994 | -82.11 |
| total power (W) | 0.00890741 | 0.00768295 |
| our cells in the final netlist | none | fa_1 x2, ha_1 x15, inv_1 x3, xor2_1 x22 |
| flow wall time (s) | 144.0 | 105.6 |

gcd sets `ADDER_MAP_FILE` empty itself (its config: adders degrade GCD); the three lines at the end put ours back, so Yosys's extracted adders become our fa_1 / ha_1. Every kit drive of our functions is dont_use (README: Using the library in OpenROAD-flow-scripts): what differs beside the adders is the resizer's lack of larger XOR and inverter drives.
