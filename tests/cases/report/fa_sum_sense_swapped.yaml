# fa_1: the positive_unate and negative_unate SUM arcs of B exchanged (cell_rise, small load)
cell: viafinger_hd__fa_1
expect: fail
must_mention: "B->SUM"
edits:
  - {op: swap_rows, a: "B->SUM positive_unate cell_rise @ 0.005 pF (ps)", b: "B->SUM negative_unate cell_rise @ 0.005 pF (ps)"}
