# npc 0.095 um around the poly contact (override npc.enc_polylicon is 0.10): must fail.
edits:
  - {op: remove, layer: npc, rect: [0.465, 0.975, 0.835, 1.35]}
  - {op: add, layer: npc, rect: [0.47, 0.98, 0.83, 1.34]}
expect: fail
message: "npc 95/20 missing"
