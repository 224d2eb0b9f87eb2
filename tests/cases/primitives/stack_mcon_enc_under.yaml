# The same stack with met1's left edge 0.005 um in (0.025 around the mcon): must fail.
prim: stack_li_met1_1x2
edits:
  - {op: edge, layer: met1, side: left, by: -0.005}
expect: fail
magic_rule: "met1.4"
klayout_rule: "m1.4"
