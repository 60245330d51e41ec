# Period counter constraints
current_design period_counter

# Clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set async_inputs [get_ports {enable osc_out rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# The budgets count from the mean clock arrival at the registers. Before the tree that is
# the ideal clock edge, so post_cts.tcl reads this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_budget [expr {0.2 * $clk_period}]
set_input_delay {*}$outside 0.0 $async_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# enable and osc_out feed two-flop synchronisers. When rst_n is released, every register
# either loads its own reset value or is the first stage of a synchroniser, so the release
# may fall at any phase of clk. The bound keeps these wires short, and no hold check applies
# because the arrival has no relation to clk.
set_max_delay -ignore_clock_latency $io_budget -from $async_inputs
set_false_path -hold -from $async_inputs
