# One SUM arc (A->SUM, positive_unate) taken from the BEST side input in place of the worst:
# the characterizer rebuilds that group's tables with min over its side vectors instead of
# max (characterize.timing_group(..., how=min)); the bench compares each group with the
# worst over its vectors, so some delay or transition of the group must fail.
description: viafinger_hd__fa_1 A->SUM positive_unate from the best side input
corner: tt
mutate: {op: best_side, cell: viafinger_hd__fa_1, pin: SUM, related_pin: A, sense: positive_unate}
expect_fail_any: [cell_rise, cell_fall, rise_transition, fall_transition]
