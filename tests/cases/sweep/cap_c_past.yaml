# maj3_1: the chosen variant's input capacitance of C at ss at 1.1001x the kit's C, claimed met
cell: viafinger_hd__maj3_1
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "input cap C ss (fF)", ratio: 1.1001}
