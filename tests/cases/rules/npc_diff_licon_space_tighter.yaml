# 0.005 um tighter: the npc grown down to y 0.59, 0.085 um above the nfet drain contact,
# fails licon.4.
rule: npc.diff_licon_space
value: 0.085
deck: klayout
edits:
  - {op: add, layer: npc, rect: [0.465, 0.59, 0.835, 0.975]}
expect: fail
klayout_rule: "licon.4"
