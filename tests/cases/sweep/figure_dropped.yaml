# a variant that fits lacks one figure
expect: fail
must_mention: "missing or not positive"
edits:
  - {op: drop_figure, index: 0}
