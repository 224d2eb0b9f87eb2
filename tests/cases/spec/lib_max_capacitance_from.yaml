# max_capacitance derived from a transition 0.01 ns past default_max_transition: the tables'
# transitions at max_capacitance reach 1.51 ns (every transition value x 1.51/1.5)
target: lib:tt
edit: {op: transitions, factor: 1.0066667}
expect: max_capacitance_from
