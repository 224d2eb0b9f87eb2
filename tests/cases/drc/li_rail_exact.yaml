# The li1 VGND rail redrawn at exactly 0.17 um: must pass.
why: rail width at exactly li.1
edits:
  - {op: remove, layer: li, rect: [0, -0.085, 1.38, 0.085]}
  - {op: add, layer: li, rect: [0, -0.085, 1.38, 0.085]}
expect: pass
