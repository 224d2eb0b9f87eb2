# Our inverter with one small edit (an li1 stub on Y): still ours, no kit cell of its
# width has both its diff and its poly. Must pass.
why: our own cell with one small edit
cell: viafinger_hd__inv_1
edits:
  - {op: add, layer: li, rect: [1.0, 1.10, 1.30, 1.45]}
expect: pass
