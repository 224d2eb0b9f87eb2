# the chosen variant's largest input capacitance at 1.1001x the kit's (the limit is 1.1x)
expect: fail
must_mention: "breaks a constraint"
edits:
  - {op: chosen_ratio, figure: "max input cap tt (fF)", ratio: 1.1001}
