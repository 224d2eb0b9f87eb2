# fa_1: our SUM max_capacitance declared at 0.9x the measured
cell: viafinger_hd__fa_1
expect: fail
must_mention: "max_capacitance SUM (pF) tt ours"
edits:
  - {op: scale, table: aim, row: "max_capacitance SUM (pF)", corner: tt, columns: [ours], factor: 0.9}
