# The p ring (opening 0,0 .. 1.86,1.86; its left tap x -0.25..0) opened at its lower left
# corner: tap, li1 and met1 of the left side cut from y 0 to 0.27, so the left side starts
# diff.space (0.27) above the bottom side (the slot op drops the cuts it would leave
# unenclosed).  DRC passes at the rule; the ring is open, which the closure check catches.
prim: ring_p
edits:
  - {op: slot, rect: [-0.3, 0.0, 0.05, 0.27], layers: [tap, li, met1]}
expect: pass
ring_open: true
