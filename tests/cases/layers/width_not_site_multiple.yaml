# Outline 1.385 um wide: not a whole number of 0.46 um sites.
edits:
  - {op: remove, layer: outline, rect: [0, 0, 1.38, 2.72]}
  - {op: add, layer: outline, rect: [0, 0, 1.385, 2.72]}
expect: fail
message: "not a whole number"
