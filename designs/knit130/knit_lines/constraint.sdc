# knit_lines: combinational ports timed against a virtual clock
current_design knit_lines
set clk_period 10.0
create_clock -name vclk -period $clk_period
set_input_delay  [expr $clk_period * 0.2] -clock vclk [all_inputs]
set_output_delay [expr $clk_period * 0.2] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
