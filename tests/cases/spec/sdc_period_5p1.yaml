# clock period 5.0 -> 5.1 ns
target: sdc
replace: ['-period 5.0 ', '-period 5.1 ']
expect: clock_period
