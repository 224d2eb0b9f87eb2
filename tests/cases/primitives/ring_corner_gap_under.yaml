# The same corner gap 0.005 um narrower (0.265): the two tap ends are under diff/tap.3:
# must fail in both decks (and the ring is open).
prim: ring_p
edits:
  - {op: slot, rect: [-0.3, 0.0, 0.05, 0.265], layers: [tap, li, met1]}
expect: fail
magic_rule: "diff/tap.3"
klayout_rule: "difftap.3"
ring_open: true
