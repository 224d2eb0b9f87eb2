# Output max_transition 1.5005 ns: within the bench's tolerance of the transition at
# max_capacitance (1.4995 ns) but past default_max_transition (1.5 ns), which
# max_capacitance, rounded down, never lets the output reach.
description: max_transition of viafinger_hd__inv_1 Y at 1.5005 ns
corner: tt
mutate: {op: num_attr, cell: viafinger_hd__inv_1, pin: Y, attr: max_transition, value: 1.5005}
expect_fail: max_transition
expect_where: "<= default_max_transition"
