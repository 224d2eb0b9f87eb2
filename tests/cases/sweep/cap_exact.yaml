# the chosen variant's largest input capacitance at exactly 1.1x the kit's: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "max input cap tt (fF)", ratio: 1.1}
