# fa_1's column order with the n devices of columns 1 and 2 swapped (A over B): the pair
# in column 1 has gate nets B (n) and A (p): a clear error naming both nets.
cell: viafinger_hd__fa_1
edit: {swap_n: [1, 2]}
expect: "gate net B"
