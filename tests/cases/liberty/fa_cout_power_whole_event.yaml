# fa_1 COUT's rise_power at twice its characterized value (every related pin): every change
# that switches COUT also switches SUM, so each COUT arc carries half of the event's internal
# energy; writing the whole event's energy on COUT as well (STA adding it twice) roughly
# doubles its internal part.  The bench must fail on rise_power.
description: rise_power of viafinger_hd__fa_1 COUT at 2x
corner: tt
mutate: {op: scale, cell: viafinger_hd__fa_1, pin: COUT, table: rise_power, factor: 2.0}
expect_fail: rise_power
