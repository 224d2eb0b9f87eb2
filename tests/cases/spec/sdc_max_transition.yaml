# max transition 0.75 -> 0.76 ns
target: sdc
replace: ['set_max_transition 0.75 ', 'set_max_transition 0.76 ']
expect: max_transition
