# just inside the ratio limit: ratio 0.0004 off (RATIO_TOL 0.0005)
expect: pass
edits:
  - {op: set, row: "cell_rise @ 0.02 pF (ps)", column: "ratio ss", value: "0.9990"}
