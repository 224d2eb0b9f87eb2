# output load 0.0334 -> 0.0335 pF
target: sdc
replace: ['set_load 0.0334 ', 'set_load 0.0335 ']
expect: output_load
