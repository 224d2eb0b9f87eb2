# The li1-met1 stack of 1 x 2 mcons with its long enclosures along y: met1 encloses the mcons
# across (x) by exactly met1.enc_mcon (0.03, met1.4) as drawn (the test measures it): must pass.
prim: stack_li_met1_1x2
enclosure: {layer: met1, cut: mcon, side: left, rule: met1.enc_mcon}
expect: pass
