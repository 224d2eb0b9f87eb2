# maj3_1 with xbar cut, the same edit as tests/cases/lvs/maj3_1_xbar_cut: the li1 track N from
# the n-row xbar contact to the ring's riser R removed. The n network can no longer pull the
# inverter's gate down, so X (= !xbar) stays low where the majority is 1. The layout is
# Magic-extracted at test time with the corner's cell_rc style; the functional check must fail.
cell: viafinger_hd__maj3_1
edits:
  - {op: remove, layer: li, rect: [0.525, 0.635, 1.275, 0.805]}
expect: fail
# X must be wrong at every vector whose majority is 1 (xbar must fall there)
must_fail:
  X: "(A&B) | (A&C) | (B&C)"
