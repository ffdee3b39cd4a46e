###############################################################################
# Created by write_sdc
###############################################################################
current_design dolmen_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name refb -period 3636.0000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {refb}]
create_clock -name fdiv -period 2500.0000 [get_ports {fdiv}]
set_propagated_clock [get_clocks {fdiv}]
set_input_delay 1090.8000 -clock [get_clocks {refb}] -add_delay [get_ports {addr[0]}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fdiv}]\
    -to [get_clocks {refb}] 1818.0000
set_false_path -hold\
    -from [get_clocks {fdiv}]\
    -to [get_clocks {refb}]
set_load -pin_load 2.0000 [get_ports {cal}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
