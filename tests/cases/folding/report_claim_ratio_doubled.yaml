# the even-folding table's C(2)/C(1) of the pfet doubled
check: report
edits:
  - {op: scale, table: claim, kind: pfet, column: "C(2)/C(1)", factor: 2.0}
expect: fail
must_mention: "claim pfet C(2)/C(1)"
