# fa_1: the worst delay replaced by the mean delay (ours and kit, ratio recomputed)
cell: viafinger_hd__fa_1
expect: fail
must_mention: "worst delay @ 0.005 pF (ps) tt ours"
edits:
  - {op: copy, table: aim, from: "mean delay @ 0.005 pF (ps)", row: "worst delay @ 0.005 pF (ps)", corner: tt, columns: [ours, kit]}
