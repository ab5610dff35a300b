# eggwake_cal timing

# Clocks
create_clock -name clk_ref -period 125.0 [get_ports clk_ref]
create_clock -name lim_clk -period 25.0 [get_ports lim_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The limiter clock is asynchronous to the reference. The window crosses
# through two-flop synchronisers, the clear is an asynchronous reset of the
# counters, and the counts are read four reference cycles after the window
# has closed, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks lim_clk]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget a fifth of the reference period outside the block
set_input_delay -clock clk_ref -max 25.0 $inputs
set_input_delay -clock clk_ref -min 0.0 $inputs
set_output_delay -clock clk_ref -max 25.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
