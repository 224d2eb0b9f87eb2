# the leakage of state A=1 B=0 CIN=1 at ff one unit of its last printed digit up
edits:
  - {op: last_digit, at: truth.5.leak.ff, by: 1}
expect: fail
must_mention: "truth table row (1, 0, 1) leakage ff"
