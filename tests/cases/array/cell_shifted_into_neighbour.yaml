# Our inv_1 (N) right of kit inv_1 in row 0 moved 0.005 um left, into the kit cell (a
# pair the array has for any registry: the kit run K c1 K c2 ...).  It overlaps its
# neighbour by one grid step, its rail contacts fall off the 0.46 um mcon grid of the row.
why: one cell 0.005 um into its left neighbour
shift: {row: 0, cell: viafinger_hd__inv_1, orientation: N, left_neighbour: sky130_fd_sc_hd__inv_1, by: -0.005}
expect: fail
placement_error: overlap
magic_rules: ["li.3", "met1.2", "can't abut or partially overlap between subcells"]
klayout_rules: ["li.3", "m1.2", "ct.1_b"]
