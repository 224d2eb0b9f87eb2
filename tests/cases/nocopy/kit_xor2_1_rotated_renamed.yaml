# Kit xor2_1 turned by 180 degrees about its cell box and renamed viafinger_hd__xor2_1.
# Must fail.
why: a kit cell rotated by 180 degrees under one of our names
kit_cell: sky130_fd_sc_hd__xor2_1
name: viafinger_hd__xor2_1
orientation: R180
expect: fail
copy_of: sky130_fd_sc_hd__xor2_1
