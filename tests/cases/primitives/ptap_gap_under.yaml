# The two p ties 0.005 um closer (taps 0.265 apart): must fail diff/tap.3.
prim: ptap
array: [2, 1, gap]
gap: {layer: tap, rule: diff.space, by: -0.005}
expect: fail
magic_rule: "diff/tap.3"
klayout_rule: "difftap.3"
