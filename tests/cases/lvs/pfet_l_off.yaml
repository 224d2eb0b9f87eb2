# pfet drawn with L 0.155 where 0.15 was asked.
kind: pfet
w: 1.0
nf: 3
draw_l: 0.155
expect: fail
