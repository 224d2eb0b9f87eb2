# npc redrawn at exactly 0.10 um around the gate contact (licon 0.565..0.735 x 1.075..1.245):
# passes.
edits:
  - {op: remove, layer: npc, rect: [0.465, 0.975, 0.835, 1.35]}
  - {op: add, layer: npc, rect: [0.465, 0.975, 0.835, 1.345]}
expect: pass
