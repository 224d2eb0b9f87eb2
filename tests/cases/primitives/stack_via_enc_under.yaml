# The same stack with met1's bottom edge 0.005 um in: met1 encloses the via by 0.05
# (via.4a 0.055): must fail in both decks.
prim: stack_1x1
edits:
  - {op: edge, layer: met1, side: bottom, by: -0.005}
expect: fail
magic_rule: "via.4a"
klayout_rule: "via.4a"
