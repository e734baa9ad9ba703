###############################################################################
# Created by write_sdc
###############################################################################
current_design remcdr_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 8.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name rx_clk -period [get_ports {rx_clk}]
set_propagated_clock [get_clocks {rx_clk}]
create_clock -name div_clk -period 5.0000 [get_ports {div_clk}]
set_propagated_clock [get_clocks {div_clk}]
set_input_delay 0.0341 -clock [get_clocks {rx_clk}] -clock_fall -min -add_delay [get_ports {rx_data[0]}]
set_input_delay 0.1642 -clock [get_clocks {rx_clk}] -clock_fall -max -add_delay [get_ports {rx_data[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
