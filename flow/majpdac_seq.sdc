# 500 MHz sequencer clock
current_design majpdac_seq

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# pd resets every register. Its release changes no register but the first
# synchroniser stage, so only a delay bound is kept.
set_max_delay 1.5 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# enables go to the level shifters, timed against 20% of the period
set_output_delay -clock clk -max 0.4 [get_ports {en_bias en_drive en_out pd_keep ready}]
set_output_delay -clock clk -min 0.0 [get_ports {en_bias en_drive en_out pd_keep ready}]
