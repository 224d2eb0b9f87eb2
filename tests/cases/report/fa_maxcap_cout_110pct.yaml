# fa_1: our COUT max_capacitance declared at 1.1x the measured
cell: viafinger_hd__fa_1
expect: fail
must_mention: "max_capacitance COUT (pF) tt ours"
edits:
  - {op: scale, table: aim, row: "max_capacitance COUT (pF)", corner: tt, columns: [ours], factor: 1.1}
