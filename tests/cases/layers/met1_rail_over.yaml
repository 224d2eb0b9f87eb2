# The met1 VGND rail 0.485 um wide (template 0.48 centred on the edge): the other side of
# met1_rail_under.
edits:
  - {op: remove, layer: met1, rect: [0, -0.24, 1.38, 0.24]}
  - {op: add, layer: met1, rect: [0, -0.245, 1.38, 0.24]}
expect: fail
message: "met1 rail"
