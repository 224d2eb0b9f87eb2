# max_capacitance declared at 0.9x the derived value: at 1.05x the declared load the worst
# transition is still within default_max_transition, so it is not the largest legal load.
description: max_capacitance of viafinger_hd__inv_1 Y at 0.9x
corner: tt
mutate: {op: max_cap_scale, cell: viafinger_hd__inv_1, pin: Y, factor: 0.9}
expect_fail: max_capacitance
