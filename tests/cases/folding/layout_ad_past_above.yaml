# Magic's drain area (nfet, nf 3: one inner and one end column) 2.5 % above KLayout's: past the 2 % limit
check: layout
kind: nfet
nf: 3
figure: ad
ratio: 1.025
expect: fail
