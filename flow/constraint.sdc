current_design trim_search

# the flow reads the period for synthesis from the line 'set clk_period', so keep that name
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# hit comes from the discriminator's last inverter, about a unit cell, and every other
# input from the chip's logic
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start thr_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports hit]

# the outputs drive the dac steering switches and the reset enable gate in the channel
# (a few fF of gate) over a wire of up to 100 um
set_load 0.02 [all_outputs]

# synchronous ports
# thr_code and the release of rst_n come from the chip's registers on clk
set_input_delay -max 20.0 -clock clk [get_ports {thr_code[*] rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {thr_code[*] rst_n}]

# the codes must reach the channel in the first half of the period, so that its dacs and
# the discriminator settle before the next sample
set_output_delay -max 50.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous inputs
# hit and start only reach the first flop of their two-flop synchronisers. The path keeps a
# 5 ns bound without clock latency, and has no hold check.
set_input_delay 0.0 -clock clk [get_ports {hit start}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {hit start}]
set_false_path -hold -from [get_ports {hit start}]
