# 0.005 um tighter (the gate contact moved up 0.010 um): 0.23 um from the pfet diffusion fails.
rule: licon.pdiff_space
value: 0.23
edits:
  - {op: move, layers: [licon, poly, li, npc, li.pin], within: [0.46, 0.97, 0.84, 1.351], by: [0, 0.010]}
expect: fail
magic_rule: "licon.9"
