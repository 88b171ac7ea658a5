current_design weylift_trim

# 10 MHz configuration clock from the test interface
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
