# cell_rise and cell_fall exchanged at the 0.02 pF load
expect: fail
must_mention: "cell_rise @ 0.02 pF"
edits:
  - {op: swap_rows, a: "cell_rise @ 0.02 pF (ps)", b: "cell_fall @ 0.02 pF (ps)"}
