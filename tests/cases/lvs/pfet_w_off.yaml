# pfet drawn with W one grid step (0.005 um) wider than asked.
kind: pfet
w: 1.0
nf: 3
draw_w: 1.005
expect: fail
