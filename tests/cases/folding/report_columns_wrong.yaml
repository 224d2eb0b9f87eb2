# nfet nf 3 claimed to have only inner drain columns
check: report
edits:
  - {op: set, kind: nfet, nf: 3, column: "drain columns", text: "2 (2 inner)"}
expect: fail
must_mention: "nfet nf 3 drain columns"
