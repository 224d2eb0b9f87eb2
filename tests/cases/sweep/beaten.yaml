# another variant breaks the same constraints as the chosen one with a 0.01 % smaller objective
expect: fail
must_mention: "ranks before"
edits:
  - {op: beat_chosen, factor: 0.9999}
