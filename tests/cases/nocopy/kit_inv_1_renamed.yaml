# Kit inv_1 read from the kit GDS at test time and renamed to our inverter's name:
# diff, poly, li1 and met1 all XOR to nothing against kit inv_1 (R0). Must fail.
why: a kit cell under one of our names
kit_cell: sky130_fd_sc_hd__inv_1
name: viafinger_hd__inv_1
orientation: R0
expect: fail
copy_of: sky130_fd_sc_hd__inv_1
