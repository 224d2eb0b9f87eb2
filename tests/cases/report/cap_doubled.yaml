# input capacitance of both cells doubled at tt (ratio unchanged), in the aims table
expect: fail
must_mention: "input cap A (fF) tt ours"
edits:
  - {op: scale, table: aim, row: "input cap A (fF)", corner: tt, columns: [ours, kit], factor: 2.0}
