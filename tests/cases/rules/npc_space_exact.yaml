# npc.space override 0.27 (npc.2; PDKMaster has no npc layer, Magic does not read it, so
# the kit's KLayout deck proves it): two npc rectangles 0.27 um wide (npc.1) and exactly
# 0.27 um apart in an empty 4-site template; KLayout accepts them.
rule: npc.space
value: 0.27
deck: klayout
cell: template
sites: 4
edits:
  - {op: add, layer: npc, rect: [0.40, 1.00, 0.67, 1.40]}
  - {op: add, layer: npc, rect: [0.94, 1.00, 1.21, 1.40]}
expect: pass
