# the chosen variant's worst leakage at ss at 1.0001x the kit's, claimed met
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "worst leakage ss (pW)", ratio: 1.0001}
