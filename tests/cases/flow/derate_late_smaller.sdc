# Written by the flow (write_sdc), cut to a few lines of each kind
###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_core
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 6.4000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
create_clock -name ck312 -period 3.2000 [get_ports {ck312}]
set_clock_uncertainty -setup 0.1000 ck312
set_clock_uncertainty -hold 0.0500 ck312
set_input_delay 0.5220 -clock [get_clocks {ck312}] -min -add_delay [get_ports {q[0]}]
set_input_delay 0.6080 -clock [get_clocks {ck312}] -max -add_delay [get_ports {q[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_wdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0300
###############################################################################
# Design Rules
###############################################################################
