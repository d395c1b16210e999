###############################################################################
# Created by write_sdc
###############################################################################
current_design raistep_logic
create_clock -name clk250 -period 4.0000 [get_ports {clk250_i}]
set_propagated_clock [get_clocks {clk250}]
set_output_delay 2.4000 -clock [get_clocks {ck250}] -clock_fall -max -add_delay [get_ports {d_o[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
