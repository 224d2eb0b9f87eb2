# default_max_transition 1.5 -> 1.51 ns
target: lib:ss
replace: ['default_max_transition : 1.5;', 'default_max_transition : 1.51;']
expect: default_max_transition
