# 0.005 um tighter: the nfet source contact moved 0.005 um toward the gate, 0.045 um
# from it. Its li1 cannot move with it (the source li1 is exactly li.3 = 0.17 um from the
# drain li1), so a 0.17 um li1 patch encloses the moved contact 0.08 um above and below
# (li.5 directional) and the contact-to-gate space is the only rule touched.
rule: licon.gate_space
value: 0.045
edits:
  - {op: move, layers: [licon], within: [0.39, 0.29, 0.57, 0.47], by: [0.005, 0]}
  - {op: add, layer: li, rect: [0.4, 0.215, 0.57, 0.545]}
expect: fail
magic_rule: "licon.11"
