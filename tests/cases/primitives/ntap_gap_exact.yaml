# Two n ties (each in its nwell; the wells merge) with their taps exactly diff.space apart:
# must pass.
prim: ntap
array: [2, 1, gap]
gap: {layer: tap, rule: diff.space, by: 0.0}
expect: pass
