# max_capacitance declared at 1.1x the derived value: at the declared load the worst
# transition is past default_max_transition.
description: max_capacitance of viafinger_hd__inv_1 Y at 1.1x
corner: ss
mutate: {op: max_cap_scale, cell: viafinger_hd__inv_1, pin: Y, factor: 1.1}
expect_fail: max_capacitance
