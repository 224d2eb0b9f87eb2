# a met aim printed as UNMET (the status must follow the printed ratio and the target)
expect: fail
must_mention: "status"
edits:
  - {op: set, table: aim, row: "worst delay @ 0.005 pF (ps)", corner: tt, column: status, value: UNMET}
