# Kit inv_1 renamed, its poly gate (0.32..0.75 x 0.105..2.615) moved one grid step (0.005 um)
# up: poly no longer XORs to nothing against kit inv_1 in any orientation, so by the gate's
# rule it is no copy. Just past the limit: passes.
why: a kit cell with its poly moved one grid step is no longer a copy
kit_cell: sky130_fd_sc_hd__inv_1
name: viafinger_hd__inv_1
orientation: R0
edits:
  - {op: move, layers: [poly], within: [0.3, 0.1, 0.8, 2.62], by: [0, 0.005]}
expect: pass
