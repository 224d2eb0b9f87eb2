# the first gate column's distance from the cell edge stated 10 % larger than drawn
expect: fail
must_mention: "layout column 1"
edits:
  - {op: scale, table: column, index: 0, columns: ["pitch (um)"], factor: 1.1}
