# every table's first load one max_capacitance_step above index_2_first_load (0.0005 -> 0.0006 pF)
target: lib:tt
edit: {op: index_2_first, steps: 1}
expect: index_2_first_load
