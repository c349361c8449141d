current_design decoder

# CLOCK
create_clock -name load -period 10 [get_ports load]
set_clock_uncertainty 0.1 [get_clocks load]

# PORT BUDGETS
# The phase and gain words come from 1.2 V logic on the same strobe, and the outputs
# feed level shifters, so 3 ns is kept outside the block on either side.
set data_inputs [get_ports {phase[*] gain[*]}]
set_input_delay -clock load -max 3.0 $data_inputs
set_input_delay -clock load -min 0.5 $data_inputs
set_output_delay -clock load -max 3.0 [all_outputs]
set_output_delay -clock load -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is released with the same 3 ns budget, so recovery is timed against load.
# Removal is not checked because rst_n is never released within a load edge.
set_input_delay -clock load -max 3.0 [get_ports rst_n]
set_input_delay -clock load -min 0.5 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
