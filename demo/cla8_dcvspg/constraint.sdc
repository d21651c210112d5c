# the adder is combinational, so a virtual clock bounds its paths from the ports to the ports
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]

# port drive and load, as the block is timed
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
