# xor2_1's first FET line (XMN1) with L x 1.0011 in a copy of the hand CDL (0.1099 % past
# netgen's 0.1 %): LVS fails; the copy at x 1.0009 beside it must match.
damage: cdl_l
cell: viafinger_hd__xor2_1
expect: caught
