# one ratio printed as kit / ours (0.9948 -> 1.0052)
expect: fail
must_mention: "ratio tt"
edits:
  - {op: set, row: "cell_rise @ 0.005 pF (ps)", column: "ratio tt", value: "1.0052"}
