# Input max_transition one step under default_max_transition (1.5): the kit writes the
# default on every input.
description: max_transition of viafinger_hd__inv_1 A at 1.4999 ns
corner: tt
mutate: {op: num_attr, cell: viafinger_hd__inv_1, pin: A, attr: max_transition, value: 1.4999}
expect_fail: max_transition
expect_where: "= default_max_transition"
