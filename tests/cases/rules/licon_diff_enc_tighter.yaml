# 0.005 um tighter: the upper source contact moved up, 0.055 um from the diffusion edge.
rule: licon.diff_enc_dir
value: 0.055
params: {wn: 0.63}
edits:
  - {op: move, layers: [licon], within: [0.38, 0.635, 0.55, 0.805], by: [0, 0.005]}
expect: fail
magic_rule: "licon.5c"
