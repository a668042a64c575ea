current_design tsmon_control

# The registers take the falling edge of clk through one inverter, so a
# path from cmp or enable has half a period and an output path the other half.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision after the rising edge
set_input_delay -clock clk -max 100 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# host enable, the asynchronous reset of every register
set_input_delay -clock clk -max 250 [get_ports enable]
set_input_delay -clock clk -min 0 [get_ports enable]

# outputs within 100 ns of the falling edge, ahead of the phi2 lines
set_output_delay -clock clk -max 400 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
