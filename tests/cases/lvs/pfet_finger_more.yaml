# pfet asked with 3 fingers of W 1.0, drawn with 4.
kind: pfet
w: 1.0
nf: 3
draw_nf: 4
expect: fail
