# Outline 1.375 um wide (0.005 um under 3 sites): not a whole number of 0.46 um sites, the
# other side of width_not_site_multiple.
edits:
  - {op: remove, layer: outline, rect: [0, 0, 1.38, 2.72]}
  - {op: add, layer: outline, rect: [0, 0, 1.375, 2.72]}
expect: fail
message: "not a whole number"
