# ha_1 given fa_1's cell_footprint: cells of different functions sharing a footprint (the
# resizer, matching footprints, could swap one for the other).
description: viafinger_hd__ha_1 with the footprint viafinger_hd__fa
corner: tt
mutate: {op: set_attr, cell: viafinger_hd__ha_1, attr: cell_footprint, value: viafinger_hd__fa}
expect_fail: cell_footprint
expect_where: "different functions: different footprints"
