# late derate 1.05 -> 1.04
target: sdc
replace: ['-late 1.05', '-late 1.04']
expect: timing_derate_late
