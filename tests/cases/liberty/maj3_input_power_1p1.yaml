# maj3_1 pin A's input internal_power (its changes that switch no output: B = C) rise_power at
# 1.1x: the bench must fail on that input pin's rise_power.
description: input pin A rise_power of viafinger_hd__maj3_1 at 1.1x
corner: tt
mutate: {op: scale, cell: viafinger_hd__maj3_1, pin: A, table: rise_power, factor: 1.1}
expect_fail: rise_power
expect_where: "A input"
