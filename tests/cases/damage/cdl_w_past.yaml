# fa_1's first FET line (XMN1) with W x (1 + 1.1 x 0.001) in a copy of the hand CDL, the layout
# as drawn: netgen's 2|a-b|/(a+b) is 0.1099 %, past its 0.1 % tolerance: LVS fails.  Beside it
# the copy at x (1 + 0.9 x 0.001) (0.0900 %) must match (the outcome's control).
damage: cdl_w
cell: viafinger_hd__fa_1
expect: caught
