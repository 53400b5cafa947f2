# 1 MHz tester clock with a 5% derate on every delay
current_design gayvar_trim

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# Inputs arrive 30% into the cycle and outputs are due 30% before its end. The tester drives EN,
# SEARCH, RST_N and TRIM_IN, and CMP comes from cmp_trim, which settles long before it is sampled.
set io_delay [expr {0.3 * $period}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]
