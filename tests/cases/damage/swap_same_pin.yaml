# A pin "swapped" with itself changes nothing: refused.
damage: swap
cell: viafinger_hd__xor2_1
pair: [A, A]
expect: refused
