# the chosen variant's mean delay at tt and the larger load at 1.0001x the kit's
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "mean delay @ 0.02 pF tt (ps)", ratio: 1.0001}
