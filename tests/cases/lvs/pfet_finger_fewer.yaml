# pfet asked with 3 fingers of W 1.0, drawn with 2: netgen sees W 2.0 vs 3.0.
kind: pfet
w: 1.0
nf: 3
draw_nf: 2
expect: fail
