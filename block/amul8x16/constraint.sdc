# amul8x16 constraints. Values from ../shared/spec.yaml `block` (tests/test_spec.py
# parses this file and compares each value with the spec). Literal numbers only:
# input/output delay = io_delay_fraction x clock_period = 0.20 x 5.0.
current_design amul8x16

create_clock -name core_clock -period 5.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks core_clock]

set_input_delay 1.0 -clock core_clock [all_inputs -no_clocks]
set_output_delay 1.0 -clock core_clock [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.0334 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 0.75 [current_design]
set_max_fanout 10 [current_design]
set_max_capacitance 0.2 [current_design]
