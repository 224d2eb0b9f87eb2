# output delay put on the inputs
target: sdc
replace: ['-clock core_clock [all_outputs]', '-clock core_clock [all_inputs]']
expect: output_delay_target
