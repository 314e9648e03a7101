current_design bervane_logic

set period 25.0

# CLOCKS
create_clock -name clk -period $period [get_ports clk]
create_clock -name fb -period $period [get_ports fb]
set_clock_uncertainty 0.2 [all_clocks]
set_input_transition 0.15 [get_ports {clk fb}]

# The fb count reaches the clk domain only as a Gray code through the two-flop
# synchronizer, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports {clk fb}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asserted at any time and released through the reset synchronizer
# (the fb counter takes it raw, which its Gray code tolerates), so only the
# recovery bound of its release into the clk domain is kept.
set_false_path -hold -from [get_ports rst_n]

# OCV DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
