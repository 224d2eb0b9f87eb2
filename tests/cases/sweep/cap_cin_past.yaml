# the chosen variant's input capacitance of CIN at tt at 1.1001x the kit's CIN, claimed met
cell: viafinger_hd__fa_1
expect: fail
must_mention: "the rule judges"
edits:
  - {op: chosen_ratio, figure: "input cap CIN tt (fF)", ratio: 1.1001}
