# The li1-met2 stack with one cut each as drawn: met1 encloses the via by exactly
# met1.enc_via (0.055, via.4a) at its bottom edge (the test measures it): must pass.
prim: stack_1x1
enclosure: {layer: met1, cut: via, side: bottom, rule: met1.enc_via}
expect: pass
