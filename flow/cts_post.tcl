# Clock tree hook

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(RAISTEP_SDC)

# Delay the clocks of ser16to8
# The word from the clk125 registers reaches ser16to8's falling-edge flops in
# half a cycle, and the clk125 leaves sit about 1 ns behind the clk250 leaves
# at the slow corner, behind the divider, its root buffer and a tree of their
# own. One delay cell ahead of each ser16to8 clock pin gives that path the
# time, and moves d_o later for the early end of its window, at the cost of
# the late end.
set delay_index 0
foreach flop [get_cells u_ser16to8.*] {
  set clock_pin [get_pins -quiet -of_objects $flop -filter "direction==input && is_clock==1"]
  if {[llength $clock_pin]} {
    insert_buffer -buffer_cell sg13g2_dlygate4sd2_1 -load_pins $clock_pin \
      -buffer_name ser_clock_delay_$delay_index -net_name ser_clock_$delay_index
    incr delay_index
  }
}
if {$delay_index == 0} {
  error "no ser16to8 flop found for the clock delay"
}

# Repair setup and hold on the propagated clocks
repair_timing_helper
detailed_placement
check_placement -verbose
