# the page's drain area of pfet nf 5 doubled
check: report
edits:
  - {op: scale, kind: pfet, nf: 5, column: "AD (um^2)", factor: 2.0}
expect: fail
must_mention: "pfet nf 5 AD (um^2)"
