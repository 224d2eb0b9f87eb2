# the page's second-method C of pfet nf 6 one unit of its last printed digit down (past
# rounding on the other side of report_last_digit)
check: report
edits:
  - {op: offset, kind: pfet, nf: 6, column: "ngspice C second method (fF)", delta: -0.001}
expect: fail
must_mention: "pfet nf 6 ngspice C second method (fF)"
