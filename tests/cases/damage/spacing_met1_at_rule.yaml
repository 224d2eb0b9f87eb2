# fa_1's nearest facing met1 shapes drawn exactly met1.space apart: neither deck flags it.
damage: spacing
cell: viafinger_hd__fa_1
layer: met1
by: 0.0
expect: clean
