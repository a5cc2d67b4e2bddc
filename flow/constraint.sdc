# The block has no clock. A virtual clock bounds the port paths, so that nothing is left unconstrained.
create_clock -name virtual -period 10.0

set inputs [all_inputs]
set outputs [all_outputs]
set_input_delay 0.0 -clock virtual $inputs
set_output_delay 0.0 -clock virtual $outputs

# Port drive and load. The outputs stand in for the ADD3 PC pin and four latch CK pins.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs
