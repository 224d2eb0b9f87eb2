# The met1 VGND rail 0.475 um wide (template 0.48 centred on the edge).
edits:
  - {op: remove, layer: met1, rect: [0, -0.24, 1.38, 0.24]}
  - {op: add, layer: met1, rect: [0, -0.235, 1.38, 0.24]}
expect: fail
message: "met1 rail"
