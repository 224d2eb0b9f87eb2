# late derate restricted to cell delays
target: sdc
replace: ['set_timing_derate -late 1.05', 'set_timing_derate -late -cell_delay 1.05']
expect: timing_derate
