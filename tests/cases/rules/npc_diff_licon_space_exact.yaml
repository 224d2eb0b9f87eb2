# npc.diff_licon_space override 0.09 (licon.4; PDKMaster has no npc layer, Magic does not
# read it, so the kit's KLayout deck proves it): the inverter's gate-contact npc
# (0.465..0.835 x 0.975..1.35) grown down to y 0.595, exactly 0.09 um above the nfet drain
# contact (licon 0.815..0.985 x 0.335..0.505, which the npc overlaps in x); KLayout accepts it.
rule: npc.diff_licon_space
value: 0.09
deck: klayout
edits:
  - {op: add, layer: npc, rect: [0.465, 0.595, 0.835, 0.975]}
expect: pass
