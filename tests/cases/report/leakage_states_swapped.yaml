# the two input states' leakage exchanged
expect: fail
must_mention: "leakage A=0"
edits:
  - {op: swap_rows, a: "leakage A=0 (pW)", b: "leakage A=1 (pW)"}
