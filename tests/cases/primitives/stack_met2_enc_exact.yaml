# The li1-met2 stack of 2 x 3 cuts: met2 encloses the vias across (y) by exactly
# met2.enc_via (0.055) as drawn (the test measures it): must pass.
prim: stack_2x3
enclosure: {layer: met2, cut: via, side: bottom, rule: met2.enc_via}
expect: pass
