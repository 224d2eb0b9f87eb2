# the chosen variant leaks 1.0001x the kit (the limit is 1.0x)
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "mean leakage tt (pW)", ratio: 1.0001}
