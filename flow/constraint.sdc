# nartune_cal: 50 MHz reference and the DIV8 output of the 3.2 GHz worst case
source /opt/signoff/sdc.tcl

create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_div -period 2.5 [get_ports clk_div]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock edge before that.
set inputs [get_ports {rst_n start ready}]
# band and tail go to the kit's switch drivers, count and the flags to the PLL
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set reference [at_mean_arrival clk_ref]
set_input_delay {*}$reference -max 4.0 $inputs
set_input_delay {*}$reference -min 0.0 $inputs
set_output_delay {*}$reference -max 4.0 $outputs
set_output_delay {*}$reference -min 0.0 $outputs

# AMP_HIGH comes from the detector's comparator, which latches on the rising
# edge of clk_ref, so it is timed as a register output of that clock. The
# 6 ns is the detector's budget for its latch and output buffer.
set_input_delay {*}$reference -max 6.0 [get_ports amp_high]
set_input_delay {*}$reference -min 0.0 [get_ports amp_high]

# crossings
# The window synchroniser and the counter's clear go from clk_ref to clk_div
# with no exception, so they are timed as if the clocks were related (2.5 ns).

# The count bus (edge_count) is still when it is read: it stops two DIV8 edges
# after the window closes and is sampled two reference cycles later.
set_false_path -from [get_cells edge_count*] -to [get_clocks clk_ref]
