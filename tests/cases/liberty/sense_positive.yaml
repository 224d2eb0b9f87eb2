# positive_unate written where the simulation shows negative_unate.
description: timing_sense positive_unate in place of negative_unate
corner: tt
mutate: {op: set_attr, cell: viafinger_hd__inv_1, attr: timing_sense, value: positive_unate}
expect_fail: timing_sense
