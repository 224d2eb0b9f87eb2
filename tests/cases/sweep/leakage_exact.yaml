# the chosen variant leaks exactly what the kit does: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "mean leakage tt (pW)", ratio: 1.0}
