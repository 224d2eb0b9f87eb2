# the two loads exchanged for cell_fall
expect: fail
must_mention: "cell_fall @ 0.005 pF"
edits:
  - {op: swap_rows, a: "cell_fall @ 0.005 pF (ps)", b: "cell_fall @ 0.02 pF (ps)"}
