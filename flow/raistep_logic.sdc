# Raistep logic constraints

current_design raistep_logic

set clk_period 4.0

# Set the clock margins
# Every clock gets 100 ps for setup, for the period jitter of the 250 MHz
# clock and the routing that follows the last repair, and 50 ps for hold, for
# that routing alone, since launch and capture share one edge. Paths between
# opposite edges get 200 ps more on top, because the 250 MHz clock's duty
# cycle is allowed to lie anywhere from 45 % to 55 %, which moves its falling
# edge by 5 % of the period.
set setup_uncertainty 0.1
set hold_uncertainty 0.05
set duty_allowance [expr {0.05 * $clk_period}]

# Create the logic's clocks
# clk125 is defined on the root buffer after the divider, because the tree
# builder cannot start a generated clock on the divider's own output.
create_clock -name clk250 -period $clk_period [get_ports clk250_i]
create_generated_clock -name clk125 -source [get_ports clk250_i] -divide_by 2 \
  [get_pins u_clk125_root/X]

# Create clk125_o at its port
# The APB master, the back channel and the far end are registers clocked by
# clk125_o, so their port delays count from the clock's arrival at this port.
create_generated_clock -name clk125_o -source [get_ports clk250_i] -divide_by 2 \
  [get_ports clk125_o]

# Create ck250 of ser8 as a virtual clock
# It is assumed edge-aligned with clk250_i at the logic's clock port within
# 100 ps either way. The logic's own tree latency is counted by the
# propagated clocks once the tree is built.
create_clock -name ck250 -period $clk_period
set_clock_latency -source -early -0.1 [get_clocks ck250]
set_clock_latency -source -late 0.1 [get_clocks ck250]

# Add the clock uncertainty
set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold $hold_uncertainty [all_clocks]

# Add the duty allowance between opposite edges
# An inter-clock uncertainty replaces the clock's own, so each one carries
# both. clk125 and clk125_o follow the rising edges of clk250, so their own
# duty cycle never enters.
set half_cycle_setup [expr {$setup_uncertainty + $duty_allowance}]
set half_cycle_hold [expr {$hold_uncertainty + $duty_allowance}]
foreach from {clk250 clk125 clk125_o} {
  foreach to {clk250 clk125 clk125_o} {
    foreach {from_edge to_edge} {-rise_from -fall_to -fall_from -rise_to} {
      set_clock_uncertainty $from_edge $from $to_edge $to -setup $half_cycle_setup
      set_clock_uncertainty $from_edge $from $to_edge $to -hold $half_cycle_hold
    }
  }
}

# Add it to the late end of the d_o window
# The late end belongs to ser8's clocks after the rising edge of ck250,
# while d_o is launched on the falling edge of clk250. The early end is a
# falling edge against a falling edge of the same 250 MHz clock, so its
# hold check keeps the plain uncertainty.
set_clock_uncertainty -fall_from clk250 -fall_to ck250 -setup $half_cycle_setup

# Keep d_o within its window of the ck250 low half
# The first mux rank of ser8 passes d[3:0] while ck250 is high and latches
# d[7:4] as it falls, so d may change only from 0.2 ns to 1.6 ns after the
# falling edge, the window that the lane bench drives. Both ends are timed
# against that edge, setup for the late end and hold for the early end.
set launch_early 0.2
set launch_late 1.6
set_output_delay -clock ck250 -clock_fall -max [expr {$clk_period - $launch_late}] [get_ports {d_o[*]}]
set_output_delay -clock ck250 -clock_fall -min [expr {-$launch_early}] [get_ports {d_o[*]}]

# Group the clk125_o ports
set apb_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set link_inputs [get_ports {rsp_* far_req_*}]
set slicer_inputs [get_ports {far_hi_i[*] far_lo_i[*]}]
set clk125_outputs [get_ports {prdata_o[*] pready_o pslverr_o post_o[*] req_* far_rsp_*}]

# Leave half the cycle outside for the bus and back-channel wiring
set_input_delay -clock clk125_o -max 4.0 [concat $apb_inputs $link_inputs]
set_output_delay -clock clk125_o -max 4.0 $clk125_outputs

# Leave a quarter for the slicer bits
# They come straight from the far-end deserialiser beside the checker, and
# the error count behind them takes most of the cycle.
set_input_delay -clock clk125_o -max 2.0 $slicer_inputs

# Hold the inputs for one clock-to-output, and the receivers for 0.1 ns
set_input_delay -clock clk125_o -min 0.1 [concat $apb_inputs $link_inputs $slicer_inputs]
set_output_delay -clock clk125_o -min -0.1 $clk125_outputs

# Bound the asynchronous reset
# rst_ni is released through a synchroniser in each domain, so it has a
# bound in place of a clocked check.
set_max_delay -ignore_clock_latency -from [get_ports rst_ni] $clk_period
set_false_path -hold -from [get_ports rst_ni]

# Derate by 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drive and load
# A ser8 data input is about 5 fF of gate, and the rest of the 10 fF is wire.
set_driving_cell -lib_cell sg13g2_buf_4 [delete_from_list [all_inputs] [get_ports clk250_i]]
set_load 0.01 [all_outputs]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk250 clk125 clk125_o}]
}
