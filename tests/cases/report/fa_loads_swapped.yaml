# fa_1: the two loads exchanged on one SUM arc
cell: viafinger_hd__fa_1
expect: fail
must_mention: "CIN->SUM negative_unate cell_rise @ 0.005 pF"
edits:
  - {op: swap_rows, a: "CIN->SUM negative_unate cell_rise @ 0.005 pF (ps)", b: "CIN->SUM negative_unate cell_rise @ 0.02 pF (ps)"}
