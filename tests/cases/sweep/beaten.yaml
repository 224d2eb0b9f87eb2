# another variant meets the constraints with a 0.01 % smaller objective than the chosen one
expect: fail
must_mention: "meets the rule"
edits:
  - {op: beat_chosen, factor: 0.9999}
