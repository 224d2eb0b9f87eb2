# The inverter against a CDL whose nfet is one grid step wider (0.655): netgen's kit
# tolerance (1 %) would let it pass; our setup (0.1 %) must not.
cell: viafinger_hd__inv_1
cdl_replace: ["W=0.65 ", "W=0.655 "]
expect: fail
