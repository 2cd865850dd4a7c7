# phasegen constraints

current_design phasegen

# 200 MHz clock from the bench
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive every input from a bench buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# reset and rotation enable come from registers on the same clock
set inputs [get_ports {rst_n rot_en}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# one analog driver inverter and its wire each, with 1 ns of the phase kept for that driver
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# derate of the sign-off corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95
