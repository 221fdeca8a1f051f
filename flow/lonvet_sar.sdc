current_design lonvet_sar

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n en cal dec vok}]
set outputs [all_outputs]

# each input comes from a level_down, whose thick-oxide output inverter at
# 1.2 V is weaker than any cell, and each output drives one level_up input
# (about 8 fF of thick-oxide gate) through a route into the analog blocks
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 $outputs

# en, cal and vok enter two-register synchronisers, and dec is sampled a whole
# period after strobe rises, so these inputs keep only a bound on their wire
# delay and have no hold check. rst_n is treated alike, because at its release
# only the synchronisers' first registers can see a D other than their reset
# value.
set_input_delay 0 -clock clk $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# the level shifters and the analog blocks behind them get 20 ns of the period
set_output_delay -max 20 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
