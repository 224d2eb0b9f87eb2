# input delay 1.0 -> 1.01 ns (0.20 x 5.0 = 1.0)
target: sdc
replace: ['set_input_delay 1.0 ', 'set_input_delay 1.01 ']
expect: input_delay
