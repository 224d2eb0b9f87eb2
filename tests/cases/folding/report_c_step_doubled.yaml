# the page's step C of nfet nf 2 doubled
check: report
edits:
  - {op: scale, kind: nfet, nf: 2, column: "ngspice C step (fF)", factor: 2.0}
expect: fail
must_mention: "nfet nf 2 ngspice C step (fF)"
