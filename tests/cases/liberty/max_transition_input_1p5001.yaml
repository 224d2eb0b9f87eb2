# Input max_transition one step over default_max_transition (1.5).
description: max_transition of viafinger_hd__xor2_1 B at 1.5001 ns
corner: tt
mutate: {op: num_attr, cell: viafinger_hd__xor2_1, pin: B, attr: max_transition, value: 1.5001}
expect_fail: max_transition
expect_where: "= default_max_transition"
