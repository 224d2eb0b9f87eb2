# the chosen variant's recorded unmet constraints name one its figures meet (mean delay at ss and
# the larger load)
expect: fail
must_mention: "the rule judges"
edits:
  - {op: record_unmet, figure: "mean delay @ 0.02 pF ss (ps)"}
