# max capacitance 0.2 -> 0.21 pF
target: sdc
replace: ['set_max_capacitance 0.2 ', 'set_max_capacitance 0.21 ']
expect: max_capacitance
