# uncertainty 0.10 -> 0.11 ns
target: sdc
replace: ['set_clock_uncertainty 0.10 ', 'set_clock_uncertainty 0.11 ']
expect: clock_uncertainty
