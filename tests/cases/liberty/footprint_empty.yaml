# xor2_1's cell_footprint empty: no footprint to size within.
description: viafinger_hd__xor2_1 without a footprint
corner: tt
mutate: {op: set_attr, cell: viafinger_hd__xor2_1, attr: cell_footprint, value: ""}
expect_fail: cell_footprint
expect_where: "declared"
