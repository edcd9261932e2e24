# rx_core constraints

current_design rx_core

# Word clocks
# Every rising edge of clk falls on a rising edge of ck312, so both are created with the same origin.
create_clock -name clk -period 6.4 [get_ports clk]
create_clock -name ck312 -period 3.2 [get_ports ck312]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Deserialiser word
# q changes after the rising edge of ck312 at the deserialiser, whose ck312 also drives this port, and is
# captured on the next falling edge. The delays are the latest change of q after that edge in benches/deser.sp
# (schematic, python3 -m flow.deser_lag --corner ss, then --corner ff). The hold check against the falling
# edge before has half a period more, so the latest change also serves as the minimum.
set q_delay_slow 0.608
set q_delay_fast 0.522
set_input_delay -clock ck312 -max $q_delay_slow [get_ports {q[*]}]
set_input_delay -clock ck312 -min $q_delay_fast [get_ports {q[*]}]

# Reset
# rst_n comes from a reset synchroniser on clk, released just after a rising edge.
set_input_delay -clock clk -max 0.8 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]

# Give the release two ck312 cycles to reach the falling-edge flops of rx_gearbox, which are the only ck312
# sinks. Their words are discarded until data_valid rises in the sixth clk cycle after reset, so a release that
# lands one ck312 edge late is harmless.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks ck312]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks ck312]

# Register port
# The host's registers run on clk and take 2 ns of each cycle on their side of the port, in and out.
set_input_delay -clock clk -max 2.0 [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_output_delay -clock clk -max 2.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {reg_rdata[*]}]

# Codes to the lane's DACs and the data word
# They go to registers on clk or to DACs that settle over many words, with the same 2 ns outside.
set code_and_data_outputs [get_ports {boost[*] cal far_idle trim_even[*] trim_odd[*] trim_error[*] h1_even[*]
  h1_odd[*] h1_error[*] dlev[*] data[*] data_valid ready fail}]
set_output_delay -clock clk -max 2.0 $code_and_data_outputs
set_output_delay -clock clk -min 0.0 $code_and_data_outputs
