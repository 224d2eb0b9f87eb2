# output delay 1.0 -> 0.99 ns
target: sdc
replace: ['set_output_delay 1.0 ', 'set_output_delay 0.99 ']
expect: output_delay
