# rf8x8_1w2r: asynchronous reads, latch writes. A virtual clock times the ports;
# the reports of knit_regs/blocks/sta.py read the port-to-port and port-to-latch paths.
create_clock -name vclk -period 5.0
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
