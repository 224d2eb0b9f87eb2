# the chosen variant's worst leakage at ss equal to the kit's, claimed met: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "worst leakage ss (pW)", ratio: 1.0}
