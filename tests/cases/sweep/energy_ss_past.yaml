# the chosen variant's mean energy per transition at ss at 1.0001x the kit's
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "mean energy per transition @ 0.005 pF ss (fJ)", ratio: 1.0001}
