# cell_rise and cell_fall tables exchanged: the bench must fail on both.
description: cell_rise <-> cell_fall of viafinger_hd__inv_1 A->Y
corner: tt
mutate: {op: swap, cell: viafinger_hd__inv_1, tables: [cell_rise, cell_fall]}
expect_fail: [cell_rise, cell_fall]
