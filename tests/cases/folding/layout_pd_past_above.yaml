# Magic's drain perimeter (nfet, nf 6) 2.5 % above KLayout's: past the 2 % limit
check: layout
kind: nfet
nf: 6
figure: pd
ratio: 1.025
expect: fail
