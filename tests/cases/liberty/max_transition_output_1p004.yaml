# Output max_transition 0.4 % above the worst transition at max_capacitance (the bench's
# tolerance MAXTR_TOL is 0.3 %; ha_1 COUT's declared value is the bench's to 0.002 %): not
# the transition at the limit load.
description: max_transition of viafinger_hd__ha_1 COUT at 1.004x
corner: tt
mutate: {op: num_attr, cell: viafinger_hd__ha_1, pin: COUT, attr: max_transition, factor: 1.004}
expect_fail: max_transition
expect_where: "= worst transition at max_capacitance"
