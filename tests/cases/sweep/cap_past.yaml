# the chosen variant's input capacitance of B at ss at 1.1001x the kit's B (the limit is 1.1x),
# the file claiming it met
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "input cap B ss (fF)", ratio: 1.1001}
