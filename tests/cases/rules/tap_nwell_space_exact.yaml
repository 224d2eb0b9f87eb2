# tap.nwell_space (diff/tap.11 says 0.13) drawn at 0.135: two nested guard rings abutted,
# so the shared n ring's nwell band has the p rings' taps 0.135 um away on both sides:
# Magic passes it.
rule: tap.nwell_space
value: 0.135
prim: ring_pn
array: [2, 1, abut]
expect: pass
