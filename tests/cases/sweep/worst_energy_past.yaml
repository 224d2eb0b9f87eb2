# the chosen variant's worst energy per transition at ss and the larger load at 1.0001x the kit's,
# claimed met
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "worst energy per transition @ 0.02 pF ss (fJ)", ratio: 1.0001}
