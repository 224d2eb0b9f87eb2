# licon.pdiff_space (licon.9 + psdm.5a, PDKMaster has only 0.19): the inverter's gate
# contact (licon 1.075..1.245, poly pads, li1 pad and pin, npc) moved up 0.005 um, from
# 0.24 to 0.235 um below the pfet diffusion (1.485): passes.
rule: licon.pdiff_space
value: 0.235
edits:
  - {op: move, layers: [licon, poly, li, npc, li.pin], within: [0.46, 0.97, 0.84, 1.351], by: [0, 0.005]}
expect: pass
