# the .ac drain C (pfet, nf 4) 5.5 % above the step's: past the 5 % limit
check: second
kind: pfet
nf: 4
ratio: 1.055
expect: fail
