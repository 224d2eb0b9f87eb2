# A tap on 65/44 inside the cell: cells use the kit's tap cells.
edits:
  - {op: add, layer: tap, rect: [1.15, 1.95, 1.3, 2.25]}
expect: fail
message: "tap 65/44 inside the cell"
