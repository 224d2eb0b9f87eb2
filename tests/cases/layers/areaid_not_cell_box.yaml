# areaid.standardc smaller than the cell box.
edits:
  - {op: remove, layer: areaid.sc, rect: [0, 0, 1.38, 2.72]}
  - {op: add, layer: areaid.sc, rect: [0, 0, 1.375, 2.72]}
expect: fail
message: "areaid.standardc"
