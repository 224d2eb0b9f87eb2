# our tt and ss columns exchanged (ratios recomputed)
expect: fail
must_mention: "ours tt"
edits:
  - {op: swap_columns, a: "ours tt", b: "ours ss"}
