# fa_1: the worst energy per transition replaced by the mean at tt, 0.02 pF
cell: viafinger_hd__fa_1
expect: fail
must_mention: "worst energy per transition @ 0.02 pF (fJ) tt"
edits:
  - {op: copy, table: aim, from: "mean energy per transition @ 0.02 pF (fJ)", row: "worst energy per transition @ 0.02 pF (fJ)", corner: tt, columns: [ours, kit]}
