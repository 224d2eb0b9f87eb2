# Kit inv_1 renamed, with one tiny li1 edit (a 0.05 x 0.10 um li1 bump on the right
# side of its Y shape): li1 now differs, diff and poly are still identical: still a copy.
# Must fail.
why: a kit cell with its wiring touched is still a copy
kit_cell: sky130_fd_sc_hd__inv_1
name: viafinger_hd__inv_1
orientation: R0
edits:
  - {op: add, layer: li, rect: [1.05, 1.30, 1.10, 1.40]}
expect: fail
copy_of: sky130_fd_sc_hd__inv_1
differs_on: [li1]
