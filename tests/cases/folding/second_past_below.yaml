# the .ac drain C (nfet, nf 1) 5.5 % below the step's: past the 5 % limit
check: second
kind: nfet
nf: 1
ratio: 0.945
expect: fail
