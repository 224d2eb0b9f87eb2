# the chosen variant's worst energy per transition at tt and the smaller load equal to the kit's,
# claimed met: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "worst energy per transition @ 0.005 pF tt (fJ)", ratio: 1.0}
