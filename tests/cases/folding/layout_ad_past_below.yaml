# Magic's drain area (pfet, nf 2: one shared column) 2.5 % below KLayout's: past the 2 % limit
check: layout
kind: pfet
nf: 2
figure: ad
ratio: 0.975
expect: fail
