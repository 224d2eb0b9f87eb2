# Magic's drain perimeter (pfet, nf 3) 1.5 % above KLayout's: inside the 2 % limit
check: layout
kind: pfet
nf: 3
figure: pd
ratio: 1.015
expect: pass
