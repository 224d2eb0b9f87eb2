# our max_capacitance declared at 0.9x the measured
expect: fail
must_mention: "max_capacitance Y (pF) tt ours"
edits:
  - {op: scale, table: aim, row: "max_capacitance Y (pF)", corner: tt, columns: [ours], factor: 0.9}
