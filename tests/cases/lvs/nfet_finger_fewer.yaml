# nfet asked with 3 fingers of W 0.65, drawn with 2: netgen sees W 1.3 vs 1.95.
kind: nfet
w: 0.65
nf: 3
draw_nf: 2
expect: fail
