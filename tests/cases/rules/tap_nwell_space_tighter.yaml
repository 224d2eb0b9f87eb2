# The same abutted nested rings drawn with PDKMaster's 0.13: the p taps sit 0.13 um
# (diff/tap.11 exactly) from the shared nwell band on both sides, and Magic's reading of
# the band reports N-well overlap of N-tap (diff/tap.10) on a band that encloses its tap
# by 0.295 um.
rule: tap.nwell_space
value: 0.13
prim: ring_pn
array: [2, 1, abut]
expect: fail
magic_rule: "diff/tap.10"
