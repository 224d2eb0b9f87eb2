# nfet asked with 3 fingers of W 0.65, drawn with 4.
kind: nfet
w: 0.65
nf: 3
draw_nf: 4
expect: fail
