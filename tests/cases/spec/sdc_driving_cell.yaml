# driving cell inv_2 -> inv_1
target: sdc
replace: ['-lib_cell sky130_fd_sc_hd__inv_2 ', '-lib_cell sky130_fd_sc_hd__inv_1 ']
expect: driving_cell
