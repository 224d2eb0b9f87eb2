# the chosen variant does not fit
expect: fail
must_mention: "does not fit"
edits:
  - {op: chosen_unfit}
