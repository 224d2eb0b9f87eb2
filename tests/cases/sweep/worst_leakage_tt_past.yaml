# the chosen variant's worst leakage at tt at 1.0001x the kit's, claimed met
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "worst leakage tt (pW)", ratio: 1.0001}
