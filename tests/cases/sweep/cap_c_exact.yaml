# maj3_1: the chosen variant's input capacitance of C at tt at exactly 1.1x the kit's C: met
cell: viafinger_hd__maj3_1
expect: pass
edits:
  - {op: chosen_ratio, figure: "input cap C tt (fF)", ratio: 1.1}
