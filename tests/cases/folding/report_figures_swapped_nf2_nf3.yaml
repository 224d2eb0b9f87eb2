# pfet nf 2 and nf 3 figures traded, the nf labels kept
check: report
edits:
  - {op: swap_rows, kind: pfet, a: 2, b: 3, keep_nf: true}
expect: fail
must_mention: "pfet nf 2"
