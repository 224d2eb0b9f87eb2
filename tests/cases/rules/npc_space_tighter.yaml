# 0.005 um tighter: the second npc rectangle (still 0.27 um wide) 0.265 um from the first
# fails npc.2.
rule: npc.space
value: 0.265
deck: klayout
cell: template
sites: 4
edits:
  - {op: add, layer: npc, rect: [0.40, 1.00, 0.67, 1.40]}
  - {op: add, layer: npc, rect: [0.935, 1.00, 1.205, 1.40]}
expect: fail
klayout_rule: "npc.2"
