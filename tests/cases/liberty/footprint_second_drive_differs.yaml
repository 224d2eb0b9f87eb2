# A second drive of the full adder (fa_1's cell copied as fa_2) with a footprint of its own:
# one function, two footprints (the resizer, matching footprints, could not size fa_1 up).
description: viafinger_hd__fa_2 (a copy of fa_1) with the footprint viafinger_hd__fa2
corner: tt
mutate: {op: add_drive, cell: viafinger_hd__fa_1, name: viafinger_hd__fa_2, footprint: viafinger_hd__fa2}
expect_fail: cell_footprint
expect_where: "one function: the same footprint"
