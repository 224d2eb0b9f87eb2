# the chosen variant's mean energy per transition at tt equal to the kit's: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "mean energy per transition @ 0.005 pF tt (fJ)", ratio: 1.0}
