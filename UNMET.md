# UNMET: figures not yet met

The one list of what is not met yet. CI prints it; no release is cut while it holds a row.
Tests read it (tests/unmet.py): a figure that is not met must have a row here whose measured
value agrees with the simulation, and a row must go once its figure is met.

| id | figure | target | measured | note |
|---|---|---|---|---|
| `viafinger_hd__inv_1/rise_transition@max_capacitance/tt` | worst rise_transition of Y at the spec max_capacitance (0.16 pF, drive 1), over the 7 input transitions, tt_025C_1v80 | <= 1.5 ns (default_max_transition) | 1.503 ns | kit sizing (pfet 1.00 um); at input transition 1.5 ns; the limit is reached at ~0.1596 pF |
| `viafinger_hd__inv_1/rise_transition@max_capacitance/ss` | worst rise_transition of Y at the spec max_capacitance (0.16 pF, drive 1), ss_100C_1v60 | <= 1.5 ns | 2.472 ns | the limit is reached at ~0.095 pF; the kit's own ss Liberty gives inv_1 0.115 pF: the spec's one max_capacitance per drive for all corners conflicts with ss at this sizing |
