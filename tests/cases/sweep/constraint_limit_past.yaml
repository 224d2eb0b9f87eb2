# the rule allows one pin's input capacitance 1.1001x the kit's (the aim is 1.1x)
expect: fail
must_mention: "the aim is"
edits:
  - {op: constraint_limit, figure: "input cap B ss (fF)", limit: 1.1001}
