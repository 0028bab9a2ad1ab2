# sadmpd_reg serial port timing

current_design sadmpd_reg

# clocks
create_clock -name sclk -period 50 -waveform {0 25} [get_ports sclk]

# csb takes the word at its rising edge. Its own paths (the frame toggle and the word) get
# a 100 ns period. csb is high for 50 ns or more between frames, and a frame of eight bits
# keeps it low for over 400 ns.
create_clock -name csb -period 100 -waveform {0 50} [get_ports csb]

# The flow sources this file again once the clock tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set_input_transition 1.0 [all_inputs]
set_load 0.02 [get_ports sdo]
set_load 0.01 [get_ports {gain_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out}]

# sdi, setup 10 ns and hold 10 ns about sclk rising
set_input_delay -clock sclk -max 40 [get_ports sdi]
set_input_delay -clock sclk -min 10 [get_ports sdi]

# csb as data is timed against sclk falling, which covers the flip-flops on both sclk
# edges and sdo. csb falls 25 ns or more before the first sclk rising edge, that is at
# most 5 ns after the falling edge before it when sclk is low for 30 ns, and it rises
# 25 ns or more after the last falling edge.
set_input_delay -clock sclk -clock_fall -max 5 [get_ports csb]
set_input_delay -clock sclk -clock_fall -min 25 [get_ports csb]

# sdo, valid 20 ns after sclk falling
set_output_delay -clock sclk -clock_fall -max 30 [get_ports sdo]
set_output_delay -clock sclk -clock_fall -min 0 [get_ports sdo]

# The frame keeps 45 ns or more from the last sclk rising edge to csb rising, and 75 ns
# from csb rising to the next frame's first sclk edge. Both crossings are bounded on the
# data path alone, and have no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_clocks sclk] -to [get_clocks csb]
set_max_delay 20 -ignore_clock_latency -from [get_clocks csb] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks csb]
set_false_path -hold -from [get_clocks csb] -to [get_clocks sclk]

# The word and the frame toggle change sdo only while csb is high, when sdo is held at 0,
# and they have settled long before the next frame's csb falling edge, which is timed above.
set_false_path -from [get_clocks csb] -to [get_ports sdo]

# The outputs drive the level shifters, which no clock samples. They are bounded from the
# word at csb rising and from the pins, which are static levels.
set_max_delay 20 -ignore_clock_latency -from [get_clocks csb] \
  -to [get_ports {gain_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out}]
set_max_delay 10 -from [get_ports {gain trim5 trim4 trim3 trim2 trim1 trim0}] \
  -to [get_ports {gain_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out}]

# rstb is the chip's power-on reset, asynchronous to both clocks. Its path to every
# flip-flop is bounded, and its release has no removal check against the clocks.
set_max_delay 10 -ignore_clock_latency -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
