# Kit fa_1 mirrored left-right (MY, about its cell box) and renamed viafinger_hd__fa_1:
# identical to kit fa_1 only in the MY orientation. Must fail.
why: a kit cell mirrored left-right under one of our names
kit_cell: sky130_fd_sc_hd__fa_1
name: viafinger_hd__fa_1
orientation: MY
expect: fail
copy_of: sky130_fd_sc_hd__fa_1
