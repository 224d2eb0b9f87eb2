# fa_1: the sweep's chosen row shown with another figure than the committed sizing measures
cell: viafinger_hd__fa_1
expect: fail
must_mention: "sweep"
edits:
  - {op: scale, table: variant, row: "(chosen)", columns: ["worst delay @ 0.005 pF tt (ps)"], factor: 1.2}
