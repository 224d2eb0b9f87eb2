# Kit inv_1 renamed, its n diffusion (0.34..1.01 x 0.235..0.885) moved one grid step
# (0.005 um) right: diff no longer XORs to nothing against kit inv_1 in any orientation, so
# by the gate's rule (diff and poly both identical) it is no copy. Just past the limit:
# passes (compared with every kit cell of its width).
why: a kit cell with one diff shape moved one grid step is no longer a copy
kit_cell: sky130_fd_sc_hd__inv_1
name: viafinger_hd__inv_1
orientation: R0
edits:
  - {op: move, layers: [diff], within: [0.3, 0.2, 1.05, 0.9], by: [0.005, 0]}
expect: pass
