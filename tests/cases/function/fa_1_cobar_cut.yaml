# fa_1 with its carry-bar node (net cobar) cut, the same edit as tests/cases/lvs/fa_1_cobar_cut:
# the li1 run on the n stub track from the n-row cobar contact (gap 3) to the join column
# removed. The n network can no longer pull cobar down, so COUT (= !cobar) and SUM (whose
# stage reads cobar) go wrong where cobar must fall. The layout is Magic-extracted at test
# time with the corner's cell_rc style; the functional check must fail.
cell: viafinger_hd__fa_1
edits:
  - {op: remove, layer: li, rect: [0.575, 0.635, 1.795, 0.805]}
expect: fail
# COUT must be wrong at every vector whose carry is 1 (cobar must fall there)
must_fail:
  COUT: "(A&B) | (A&CIN) | (B&CIN)"
