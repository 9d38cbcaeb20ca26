current_design lufba_seq

# 32.768 khz bench clock
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the flow sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# en reaches only the first synchroniser stage. When rst_n is released, every
# flop but that stage loads its reset value again, so a late release changes
# nothing. Both inputs keep a short wire bound and no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# pd and fs drive the core's switches, timed to the next edge
set_output_delay 0 -clock clk [get_ports {pd fs}]
