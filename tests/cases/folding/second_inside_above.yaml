# the .ac drain C 4.5 % above the step's: inside the 5 % limit
check: second
kind: pfet
nf: 4
ratio: 1.045
expect: pass
