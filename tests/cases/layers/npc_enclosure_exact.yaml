# npc redrawn at exactly 0.10 um: passes.
edits:
  - {op: remove, layer: npc, rect: [0.3, 0.975, 0.67, 1.345]}
  - {op: add, layer: npc, rect: [0.3, 0.975, 0.67, 1.345]}
expect: pass
