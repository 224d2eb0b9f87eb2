# max_capacitance on a grid one step finer (0.00005 pF): each value moved by half a step
target: lib:tt
edit: {op: max_capacitance, steps: 0.5}
expect: max_capacitance_step
