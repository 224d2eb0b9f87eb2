# our width claimed 2 sites in the table
expect: fail
must_mention: "width (sites) ours tt"
edits:
  - {op: set, row: "width (sites)", column: "ours tt", value: 2}
