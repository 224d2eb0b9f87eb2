# the chosen variant's worst delay at ss and the smaller load equal to the kit's: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "worst delay @ 0.005 pF ss (ps)", ratio: 1.0}
