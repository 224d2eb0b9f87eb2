# max_capacitance taken from the smallest load (first index_2 point) instead of the largest.
description: max_capacitance = first index_2 point
corner: tt
mutate: {op: max_cap_first_load, cell: viafinger_hd__inv_1}
expect_fail: max_capacitance
