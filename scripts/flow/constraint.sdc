current_design gb_ctrl

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# en and band leave the chirp sequencer's registers on the same clk.
set_input_delay -clock clk -max 3.0 [get_ports {en band}]
set_input_delay -clock clk -min 0.5 [get_ports {en band}]

# rst_n has no clock. Its release is retimed by the two-flop synchroniser, so it
# only gets a bound on its wire and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The level shifters are not clocked. The output delay makes every output settle
# within 8 ns of the clock edge (band's path to xband while asleep included), and
# the load stands for a shifter's thick-oxide input gate and its wire.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
