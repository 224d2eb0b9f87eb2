# A COUT delay halved: cell_rise of B->COUT at 0.5x.
description: viafinger_hd__fa_1 B->COUT cell_rise at 0.5x
corner: tt
mutate: {op: scale, cell: viafinger_hd__fa_1, pin: COUT, related_pin: B, table: cell_rise, factor: 0.5}
expect_fail: cell_rise
