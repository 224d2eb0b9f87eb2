# max fan-out 10 -> 11
target: sdc
replace: ['set_max_fanout 10 ', 'set_max_fanout 11 ']
expect: max_fanout
