# One SUM arc's sense swapped: the A->SUM positive_unate group written as negative_unate
# (A->SUM then claims two negative_unate groups).
description: viafinger_hd__fa_1 A->SUM positive_unate group labelled negative_unate
corner: tt
mutate: {op: set_attr, cell: viafinger_hd__fa_1, pin: SUM, related_pin: A, sense: positive_unate,
         attr: timing_sense, value: negative_unate}
expect_fail: timing_sense
