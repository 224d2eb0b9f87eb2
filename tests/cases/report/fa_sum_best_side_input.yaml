# fa_1: a SUM figure taken from the best side input of its timing arc instead of the worst
cell: viafinger_hd__fa_1
expect: fail
must_mention: "A->SUM positive_unate cell_fall @ 0.005 pF (ps) ours tt"
edits:
  - {op: best_side, row: "A->SUM positive_unate cell_fall @ 0.005 pF (ps)", columns: ["ours tt"]}
