# every table with 6 loads in place of index_2_points 7 (the second load dropped)
target: lib:ff
edit: {op: index_2_drop, at: 1}
expect: index_2_points
