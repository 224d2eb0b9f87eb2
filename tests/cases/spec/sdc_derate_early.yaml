# early derate 0.95 -> 0.96
target: sdc
replace: ['-early 0.95', '-early 0.96']
expect: timing_derate_early
