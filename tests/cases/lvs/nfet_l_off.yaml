# nfet drawn with L 0.155 where 0.15 was asked.
kind: nfet
w: 0.65
nf: 3
draw_l: 0.155
expect: fail
