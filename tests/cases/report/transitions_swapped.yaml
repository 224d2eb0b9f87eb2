# rise_transition and fall_transition exchanged at the 0.005 pF load
expect: fail
must_mention: "rise_transition @ 0.005 pF"
edits:
  - {op: swap_rows, a: "rise_transition @ 0.005 pF (ps)", b: "fall_transition @ 0.005 pF (ps)"}
