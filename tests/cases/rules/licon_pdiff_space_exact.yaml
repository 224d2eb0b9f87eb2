# licon.pdiff_space (licon.9 + psdm.5a, PDKMaster has only 0.19): the gate contact of
# the inverter (licon, poly pad, li pad, npc) moved up 0.005 um, 0.235 um from the pfet
# diffusion: passes.
rule: licon.pdiff_space
value: 0.235
edits:
  - {op: move, layers: [licon, poly, li, npc, li.pin], within: [0.29, 0.97, 0.76, 1.35], by: [0, 0.005]}
expect: pass
