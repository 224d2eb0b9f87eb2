# Magic's drain area 1.5 % above KLayout's: inside the 2 % limit
check: layout
kind: nfet
nf: 3
figure: ad
ratio: 1.015
expect: pass
