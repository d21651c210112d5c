# the adder is combinational, so a virtual clock bounds its paths from the ports to the ports
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_load 0.002 [all_outputs]
