current_design harvest_ctrl

set clock_period 30517.578
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS AND OUTPUTS
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr 0.2 * $clock_period] -clock clk $inputs
set_output_delay [expr 0.2 * $clock_period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]
