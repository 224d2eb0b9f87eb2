# The L change just inside netgen's tolerance (x 1.0009, 0.0900 %): LVS matches, not caught.
damage: cdl_l
cell: viafinger_hd__xor2_1
change: 0.0009
expect: not_caught
