# the .ac drain C 4.5 % below the step's: inside the 5 % limit
check: second
kind: nfet
nf: 1
ratio: 0.955
expect: pass
