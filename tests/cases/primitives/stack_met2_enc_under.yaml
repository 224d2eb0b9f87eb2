# The same stack with met2's bottom edge 0.005 um in (0.05 around the vias): must fail (Magic:
# Metal2 overlap of Via1 in one direction, met2.5 - met2.4; KLayout m2.4).
prim: stack_2x3
edits:
  - {op: edge, layer: met2, side: bottom, by: -0.005}
expect: fail
magic_rule: "met2.4"
klayout_rule: "m2.4"
