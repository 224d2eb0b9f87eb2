# The li1 VGND rail 0.165 um tall (li.1 is 0.17): must fail.
why: rail width 0.005 um under li.1
edits:
  - {op: remove, layer: li, rect: [0, -0.085, 1.38, 0.085]}
  - {op: add, layer: li, rect: [0, -0.085, 1.38, 0.08]}
expect: fail
magic_rule: "li.1"
klayout_rule: "li.1"
