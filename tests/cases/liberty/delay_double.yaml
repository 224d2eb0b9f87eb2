# cell_fall at twice its characterized value (every point): the bench must fail on cell_fall.
description: cell_fall of viafinger_hd__inv_1 A->Y at 2x
corner: tt
mutate: {op: scale, cell: viafinger_hd__inv_1, table: cell_fall, factor: 2.0}
expect_fail: cell_fall
