# Kit ha_1 flipped top-bottom (MX, about its cell box) and renamed viafinger_hd__ha_1.
# Must fail.
why: a kit cell flipped top-bottom under one of our names
kit_cell: sky130_fd_sc_hd__ha_1
name: viafinger_hd__ha_1
orientation: MX
expect: fail
copy_of: sky130_fd_sc_hd__ha_1
