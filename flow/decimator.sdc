# Decimator constraints

current_design decimator

# Clock the core at 16.384 MHz
# The flow reads clk_period by name to set the synthesis target.
set clk_period 61.035
create_clock -name clk -period $clk_period [get_ports clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the outputs for the 1.2 V core
set output_share 0.3
set_output_delay -clock clk -max [expr {$output_share * $clk_period}] [get_ports {word[*] word_valid}]
set_output_delay -clock clk -min 0 [get_ports {word[*] word_valid}]

# din comes from the modulator and rst_n from the SoC's reset, both with no
# relation to clk. Each lands on a two-flop synchroniser, so its first flop has
# no hold to keep, and the wire is only bounded to settle within one period.
set asynchronous_inputs [get_ports {din rst_n}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $clk_period
set_false_path -hold -from $asynchronous_inputs

# Derate cells and nets by 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
