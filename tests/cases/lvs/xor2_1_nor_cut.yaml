# xor2_1 with its internal node nor cut: the met1 riser of M0 (down B's first gate) that joins the NOR2's p node
# (the p row's left end) to the rest of nor is removed, so the p network's nor is a net of
# its own (the p node reaches nor only through that riser). LVS must fail.
cell: viafinger_hd__xor2_1
edits:
  - {op: remove, layer: met1, rect: [0.415, 0.65, 0.555, 1.95]}
expect: fail
