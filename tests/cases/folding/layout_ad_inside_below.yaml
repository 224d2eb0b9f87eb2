# Magic's drain area 1.5 % below KLayout's: inside the 2 % limit
check: layout
kind: pfet
nf: 2
figure: ad
ratio: 0.985
expect: pass
