# 0.005 um tighter: the nfet source column (both contacts and their li1) moved
# 0.005 um toward the gate, 0.045 um from it.
rule: licon.gate_space
value: 0.045
edits:
  - {op: move, layers: [licon, li], within: [0.37, -0.09, 0.56, 0.90], by: [0.005, 0]}
expect: fail
magic_rule: "licon.11"
