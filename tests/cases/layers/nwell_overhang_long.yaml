# nwell overhang 0.195 um past the left edge (template 0.19): the other side of
# nwell_overhang_short.
edits:
  - {op: remove, layer: nwell, rect: [-0.19, 1.305, 1.57, 2.91]}
  - {op: add, layer: nwell, rect: [-0.195, 1.305, 1.57, 2.91]}
expect: fail
message: "nwell"
