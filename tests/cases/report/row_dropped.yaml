# a figure left out of the table
expect: fail
must_mention: "missing from the table"
edits:
  - {op: drop_row, row: "cycle_energy @ 0.02 pF (fJ)"}
