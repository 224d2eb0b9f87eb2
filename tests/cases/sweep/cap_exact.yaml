# the chosen variant's input capacitance of B at tt at exactly 1.1x the kit's B: within the rule
expect: pass
edits:
  - {op: chosen_ratio, figure: "input cap B tt (fF)", ratio: 1.1}
