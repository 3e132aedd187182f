current_design cal_sar

set clock_period 40.0
set io_share 0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# The analog blocks and pins sit a fifth of a period away from the logic.
set_input_delay [expr {$clock_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]
