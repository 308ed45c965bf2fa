# knit_dense: the decoder is combinational; a virtual clock times the port-to-port paths
# and the ports against the latches.
create_clock -name vclk -period 2.0
# The latch enables are clocks, so that STA times the latches instead of leaving them
# unclocked (no checks at all): le opens the operand latches while high and the result
# latches while low, and the result latches close as the operand latches open, a hold
# check that only a clock on le gives; we opens one word of the memory through the
# decode of waddr, a gated clock whose gating check STA infers at the decode.  As clock
# nets, repair_design leaves them as they are (it buffers data nets only).
create_clock -name le -period 4.0 [get_ports le]
create_clock -name we -period 4.0 [get_ports we]
set_input_delay  0.2 -clock vclk [get_ports {en addr[*] a[*] b[*] wdata[*] raddr[*]}]
# waddr changes only while we is low (the RTL's rule): launched by the fall of we, it
# meets the gating check's hold at that fall and its setup at the next rise
set_input_delay  0.2 -clock we -clock_fall [get_ports {waddr[*]}]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# limits for repair_design (flow.tcl, ::knit(repair_design)): the address and operand
# bits each drive more gates than this, so it buffers them and sizes the drivers
set_max_fanout 6 [current_design]
set_max_transition 0.25 [current_design]
