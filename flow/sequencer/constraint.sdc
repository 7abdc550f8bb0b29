current_design tm_sequencer

# CLOCKS
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# start clocks its own toggle flop, so that a pulse shorter than a clock period
# is not lost. Its period only bounds the toggle loop.
create_clock -name start -period $clk_period [get_ports start]

# hit from the discriminator clocks the two set-only capture flops. Its period
# is arbitrary, since a comparator may chatter at any rate.
create_clock -name hit -period $clk_period [get_ports hit]

# The toggle flop and hit_latch are read through two-flop synchronisers in the
# clk domain, and the capture flops are cleared from clk flops.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks start] \
    -group [get_clocks hit]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set async_inputs [get_ports {rst_n test start pd_reset_ext self_trig}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports hit]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max [expr 0.2 * $clk_period] $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# test, self_trig and start enter through synchronisers, rst_n releases through
# one and pd_reset_ext passes straight to pd_reset. None of them has a hold or
# removal relation to clk, so only their setup and recovery bounds are kept.
set_false_path -hold -from $async_inputs

set_max_fanout 8 [current_design]
