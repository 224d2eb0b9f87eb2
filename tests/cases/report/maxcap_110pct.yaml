# the kit's max_capacitance declared at 1.1x the measured
expect: fail
must_mention: "max_capacitance Y (pF) tt kit"
edits:
  - {op: scale, table: aim, row: "max_capacitance Y (pF)", corner: tt, columns: [kit], factor: 1.1}
