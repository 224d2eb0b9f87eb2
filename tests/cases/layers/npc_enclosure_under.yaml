# npc 0.095 um around the poly contact (override npc.enc_polylicon is 0.10): must fail.
edits:
  - {op: remove, layer: npc, rect: [0.3, 0.975, 0.67, 1.345]}
  - {op: add, layer: npc, rect: [0.305, 0.98, 0.665, 1.34]}
expect: fail
message: "npc 95/20 missing"
