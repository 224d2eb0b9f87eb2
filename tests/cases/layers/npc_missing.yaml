# No npc over the gate contact: Magic cannot see it, the layer check must.
edits:
  - {op: remove, layer: npc, rect: [0.465, 0.975, 0.835, 1.35]}
expect: fail
message: "npc 95/20 missing"
