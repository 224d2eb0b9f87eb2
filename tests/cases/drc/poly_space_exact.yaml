# The same island at exactly 0.21 um: must pass.
why: poly spacing at exactly poly.2
edits:
  - {op: add, layer: poly, rect: [0.995, 0.96, 1.145, 1.41]}
expect: pass
