current_design beam_reg

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# jitter and the controller's skew to this block, less for hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]

# the controller drives every input from a flip-flop on the same clock through a buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# each off line drives two hv switch gates across the matrix, about 50 fF with its route; pd drives
# the bias block's standby buffer, less, and is given the same load
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
