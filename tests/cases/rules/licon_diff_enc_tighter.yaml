# 0.005 um tighter: the nfet source contact moved down, 0.055 um from the diffusion's
# lower edge (its li1 strap to the rail still encloses it).
rule: licon.diff_enc_dir
value: 0.055
edits:
  - {op: move, layers: [licon], within: [0.39, 0.29, 0.57, 0.47], by: [0, -0.005]}
expect: fail
magic_rule: "licon.5c"
