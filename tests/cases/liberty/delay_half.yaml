# cell_rise at half its characterized value (every point): the bench must fail on cell_rise.
description: cell_rise of viafinger_hd__inv_1 A->Y at 0.5x
corner: tt
mutate: {op: scale, cell: viafinger_hd__inv_1, table: cell_rise, factor: 0.5}
expect_fail: cell_rise
