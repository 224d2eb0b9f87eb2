# fa_1: the second gate column's pitch stated 0.06 um narrower than drawn
cell: viafinger_hd__fa_1
expect: fail
must_mention: "layout column 2"
edits:
  - {op: scale, table: column, index: 1, columns: ["pitch (um)"], factor: 0.88}
