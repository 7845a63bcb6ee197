# dll_logic on clk_div, ext_clk / 8: 8 ns at the divider's 1 GHz limit
create_clock -name clk_div -period 8.0 [get_ports clk_div]

# Every other port is timed as if launched and caught on clk_div, a fifth of the cycle
# outside. The window's samplers, reg_we and rst_n are asynchronous and reg_addr and reg_wdata
# stay still for four cycles, so only their setup matters. They are timed for hold all the same,
# at the cost of a dozen or so delay cells against the clock tree's latency.
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk_div -max 1.6 $inputs
set_input_delay  -clock clk_div -min 0.0 $inputs
set_output_delay -clock clk_div -max 1.6 [all_outputs]
set_output_delay -clock clk_div -min 0.0 [all_outputs]

# port loads and drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]

# The flow repairs against the same 5 % derate that the figures are read with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
