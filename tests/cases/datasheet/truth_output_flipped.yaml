# SUM of the row A=0 B=1 CIN=1 printed 1 (the function gives 0)
edits:
  - {op: set, at: truth.3.out.1, value: 1}
expect: fail
must_mention: "truth table row (0, 1, 1): outputs"
