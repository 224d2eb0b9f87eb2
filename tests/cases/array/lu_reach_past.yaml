# The same diffusions 0.005 um past that reach: LU.2 (n-diff to p-tap) and LU.3 (p-diff
# to n-tap) both fire, and nothing else.
why: diffusion 0.005 um past the tap reach
probe: lu_reach
beyond: 0.005
expect: fail
magic_rules: ["LU.2", "LU.3"]
