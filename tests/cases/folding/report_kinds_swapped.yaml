# the nfet and pfet tables' rows traded (headings kept)
check: report
edits:
  - {op: swap_kinds}
expect: fail
must_mention: "nfet nf 1"
