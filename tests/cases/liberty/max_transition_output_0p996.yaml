# Output max_transition 0.4 % below the worst transition at max_capacitance, at ss (whose
# max_capacitance is not a table load: only the bench's own runs there can tell).
description: max_transition of viafinger_hd__fa_1 SUM at 0.996x (ss)
corner: ss
mutate: {op: num_attr, cell: viafinger_hd__fa_1, pin: SUM, attr: max_transition, factor: 0.996}
expect_fail: max_transition
expect_where: "= worst transition at max_capacitance"
