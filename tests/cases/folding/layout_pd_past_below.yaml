# Magic's drain perimeter (pfet, nf 3: one inner and one end column) 2.5 % below KLayout's:
# past the 2 % limit
check: layout
kind: pfet
nf: 3
figure: pd
ratio: 0.975
expect: fail
