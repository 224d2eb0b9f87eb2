# xor2_1 with its internal node nor cut, the same edit as tests/cases/lvs/xor2_1_nor_cut: the
# met1 riser from the NOR2's p node to the rest of nor removed. Nothing pulls nor up, so at
# A = B = 0 the AOI21's nor input stays low and X (which must be 0 there) is pulled up. The
# layout is Magic-extracted at test time with the corner's cell_rc style; the check must fail.
cell: viafinger_hd__xor2_1
edits:
  - {op: remove, layer: met1, rect: [0.415, 0.65, 0.555, 1.95]}
expect: fail
# X must be wrong at A = B = 0
must_fail:
  X: "!A&!B"
