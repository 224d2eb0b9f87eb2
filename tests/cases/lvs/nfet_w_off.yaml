# nfet drawn with W one grid step (0.005 um) wider than asked.
kind: nfet
w: 0.65
nf: 3
draw_w: 0.655
expect: fail
