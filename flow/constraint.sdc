# Trim logic timing
current_design hunil_trim

# clocks: 10 MHz reference, VCO up to 80 MHz
create_clock -name ref_clk -period 100.0 [get_ports ref_clk]
create_clock -name vco_clk -period 12.5 [get_ports vco_clk]

# The gate crosses into the VCO domain and the window-start toggle back through two-flop
# synchronisers, and the count is read 2 reference cycles after the gate closes, so the two
# domains are not timed against each other.
set_clock_groups -asynchronous -group ref_clk -group vco_clk

# tester and SoC pins, on the reference
set_input_delay 20.0 -clock ref_clk [get_ports {rst_n en test_mode code_load code_in[*]}]
set_output_delay 20.0 -clock ref_clk [get_ports {trim[*] trim_done trim_error count[*]}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
