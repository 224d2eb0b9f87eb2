# Two p ties end to end with their taps exactly diff.space (0.27, diff/tap.3) apart; their
# psdm gap, under nsdm/psdm spacing, is closed as in every array: must pass.
prim: ptap
array: [2, 1, gap]
gap: {layer: tap, rule: diff.space, by: 0.0}
expect: pass
