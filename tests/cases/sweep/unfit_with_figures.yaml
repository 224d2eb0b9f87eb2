# a variant that does not fit carries figures
expect: fail
must_mention: "carries figures"
edits:
  - {op: unfit_with_figures}
