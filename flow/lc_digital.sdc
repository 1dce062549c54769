# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The kit buffers of the column drive every line into the logic. The window and mode
# settings are latched at the start edge and are timed like the controls.
set controls [get_ports {rst_n start win_start[*] win_len[*] daz ref_first[*] ref_len[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 2.0 $controls
set_input_delay -clock clk -min 0.0 $controls

# The latch decides on the falling edge and its SR latch holds cmp from then on,
# within 3 ns at ss_cold. conv's fall clears cmp soon after a rising edge, so its
# earliest change is taken at the edge itself, as for the other inputs.
set_input_delay -clock clk -max 8.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# OUTPUTS
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
