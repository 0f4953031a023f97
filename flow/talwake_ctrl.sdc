# clocks
create_clock -name ref_clk -period 62.5 [get_ports ref_clk]
create_clock -name lo_div4 -period 4.0 [get_ports lo_div4]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets count from the mean clock arrival at the registers, which follows the tree once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set inputs [get_ports {target[*] decision rst_n}]
set_input_delay {*}$outside -max 12.5 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 12.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n asserts asynchronously, and reset_sync releases it on ref_clk
set_false_path -from [get_ports rst_n]

# the count is read two reference cycles after the window closes, when it no longer moves, so the
# counter and synchroniser registers are read by ref_clk as static data within two of its periods
set_multicycle_path 2 -setup -end -from [all_registers -clock lo_div4] -to [get_clocks ref_clk]
set_multicycle_path 1 -hold -end -from [all_registers -clock lo_div4] -to [get_clocks ref_clk]

# window enters lo_div4 through the two-flop synchroniser. run_n is released there while window is low,
# so every lo_div4 register already holds its reset value. Both crossings keep a bound of one lo_div4 period.
set_max_delay 4.0 -ignore_clock_latency -from [all_registers -clock ref_clk] -to [all_registers -clock lo_div4]
set_false_path -hold -from [all_registers -clock ref_clk] -to [all_registers -clock lo_div4]
