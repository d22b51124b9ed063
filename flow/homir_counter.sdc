current_design homir_counter

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS AND OUTPUTS
# Neighbours on the same clock are given 40 % of the period at each port.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay [expr {0.4 * $period}] -clock clk $inputs
set_output_delay -max [expr {0.4 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# ASYNCHRONOUS INPUTS
# pwm and tri_dir come from the analog loop with no relation to clk and enter two-flop
# synchronizers. rst_n asserts asynchronously and is released through reset_sync, so
# its recovery and removal at the first stage are not timed either.
set_false_path -from [get_ports {pwm tri_dir rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
