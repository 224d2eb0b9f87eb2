# our cell_rise at the small load doubled (ratio recomputed to match)
expect: fail
must_mention: "cell_rise @ 0.005 pF (ps) ours tt"
edits:
  - {op: scale, row: "cell_rise @ 0.005 pF (ps)", columns: ["ours tt"], factor: 2.0}
