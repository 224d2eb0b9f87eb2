# A poly island 0.205 um right of the inverter's gate-contact poly pad (right edge at
# x 0.785 since the rebuild on the generator; poly.2 is 0.21): must fail.
why: poly spacing 0.005 um under poly.2
edits:
  - {op: add, layer: poly, rect: [0.99, 0.96, 1.14, 1.41]}
expect: fail
magic_rule: "poly.2"
klayout_rule: "poly.2"
