# the clock on another port
target: sdc
replace: ['[get_ports clk]', '[get_ports din]']
expect: clock_port
