# every table's last load one max_capacitance_step past max(ss, tt) max_capacitance of its pin
target: lib:ss
edit: {op: index_2_last, steps: 1}
expect: index_2_last_load
