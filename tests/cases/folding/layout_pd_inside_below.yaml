# Magic's drain perimeter 1.5 % below KLayout's: inside the 2 % limit
check: layout
kind: nfet
nf: 6
figure: pd
ratio: 0.985
expect: pass
