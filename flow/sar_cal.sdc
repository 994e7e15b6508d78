current_design sar_cal

# CLOCK
set clk_period 20
create_clock -name clk -period $clk_period [get_ports clk]

# CONTEXT
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# cmp is launched by the rising edge, when the comparator evaluates, and sampled
# on the falling edge. The comparator and its SR latch are given 5 ns, which the
# comp_delay row holds at every corner (4.4 ns at ss_hot with 0.2 mV of input).
set_input_delay -max 5 -clock clk [get_ports cmp]
set_input_delay -min 0 -clock clk [get_ports cmp]

# TRIM, ENABLE AND SWAP
# trim, cmp_en, swap and done leave on the falling edge and must settle before
# the next rising edge. The DAC and TIA keep 6 ns of the low half-period, about
# nine time constants at the slow corner.
set_output_delay -max 6 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# RESET
# rst_n is asynchronous. The state flops hold their reset value while run is low,
# so a late release there changes nothing, and the two-flop synchroniser takes the
# release itself. The path keeps a bound of one period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# SEARCH MODE
# cal_swap is static. It is set before rst_n rises and only matters at the 40th
# falling edge after release, so it is bounded like rst_n and has no hold check,
# because it never changes near a clock edge.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports cal_swap]
set_false_path -hold -from [get_ports cal_swap]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sourced again after the clock tree, the SDC would leave the clock ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
