# A poly island 0.205 um right of the inverter's gate (poly.2 is 0.21): must fail.
why: poly spacing 0.005 um under poly.2
edits:
  - {op: add, layer: poly, rect: [0.955, 0.96, 1.105, 1.41]}
expect: fail
magic_rule: "poly.2"
klayout_rule: "poly.2"
