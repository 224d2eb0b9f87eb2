# just past the ratio limit: ratio 0.0006 off (RATIO_TOL 0.0005)
expect: fail
must_mention: "ratio ss"
edits:
  - {op: set, row: "cell_rise @ 0.02 pF (ps)", column: "ratio ss", value: "0.9992"}
