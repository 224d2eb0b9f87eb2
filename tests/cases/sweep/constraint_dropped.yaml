# the rule leaves out one aim the bench measures (worst leakage at ss)
expect: fail
must_mention: "does not constrain"
edits:
  - {op: drop_constraint, figure: "worst leakage ss (pW)"}
