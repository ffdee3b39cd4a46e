# dolmen_ctrl timing
# asap7 units: ps and fF

# Clocks
# refb at the top of its range; fdiv runs at the same rate in lock.
set period 3636
create_clock -name refb -period $period [get_ports clk_ref]
create_clock -name fdiv -period $period [get_ports fdiv]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings
# The two clocks are unrelated out of lock, so only the data path is bounded. The Gray count
# must settle within half a cycle, from an fdiv edge to the falling refb edge that samples it.
# The watchdog's refb count and ref_missing go through synchronisers and need one cycle.
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks refb] [expr {$period / 2}]
set_max_delay -ignore_clock_latency -from [get_clocks refb] -to [get_clocks fdiv] $period
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks refb]
set_false_path -hold -from [get_clocks refb] -to [get_clocks fdiv]

# Register port
set bus [get_ports {sel we addr[*] wdata[*]}]
set_input_delay [expr {0.3 * $period}] -clock refb $bus
set_output_delay [expr {0.3 * $period}] -clock refb [all_outputs]

# Asynchronous inputs
# rst_n asserts at any time and phase_ok comes from the PFD, both into synchronisers. Each
# keeps a bound of one cycle and loses its hold check.
set async [get_ports {rst_n phase_ok}]
set_input_delay 0 -clock refb $async
set_max_delay -ignore_clock_latency -from $async $period
set_false_path -hold -from $async

# Loads
set_load 2 [all_outputs]
