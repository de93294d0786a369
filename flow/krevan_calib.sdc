# CLOCK
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_input_delay -clock clk -max 2.5 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 2.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_max_fanout 8 [current_design]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
