# The controller runs from the 1.14 to 1.32 V rail at 0 to 70 C, below every Liberty view
# that the kit ships. It is timed on the lowest ones (ss at -40 C and 1.28 V, ff at -40 C
# and 1.56 V), and the hold margin at the rail comes from a transistor run of the routed
# path, applied here as clock uncertainty.

current_design sar_ctrl

# CLOCK
# The hold margin of the shortest routed path on the kit cells' transistors (make hold,
# ss at 0 C and 1.14 V and ff at 70 C and 1.32 V, seeds 1 to 10) fell up to 0.26 ns below
# its nominal value, at ss. Mismatch is not in the Liberty views, so that spread is
# taken as hold uncertainty.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -hold 0.27 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# cmp settles within half a clock of the rising lclk, and trim_en comes from the bench.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_input_delay -clock clk -max 500 [get_ports {cmp trim_en}]
set_input_delay -clock clk -min 0 [get_ports {cmp trim_en}]

# en only clears and releases the registers. At its release every register but the
# synchroniser and rst loads its reset value on the first edge, and rst may go high one
# clock early, so recovery and removal on en are not timed.
set_false_path -from [get_ports en]

# OUTPUTS
# Every output drives a kit buffer ahead of the analog control lines.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
