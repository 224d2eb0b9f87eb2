# fa_1: a contacted gap stated uncontacted
cell: viafinger_hd__fa_1
expect: fail
must_mention: "layout column 2"
edits:
  - {op: set, table: column, index: 1, column: "diffusion before it", value: uncontacted}
