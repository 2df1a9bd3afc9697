# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The port delays count from clk at the port, because the strobe gate outside the block takes clk
# ahead of this block's tree. The benches move duty and rst_n 6.5 ns after a rising edge, and the
# comparator resolves det within a few ns of the strobe's rise for the falling-edge sample.
set_input_delay -clock clk -max 8.0 [get_ports {duty rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {duty rst_n}]
set_input_delay -clock clk -max 6.0 [get_ports det]
set_input_delay -clock clk -min 0.5 [get_ports det]

# pd, cmrst and settle drive analog switches. strobe_en must settle at the strobe gate ahead of the next rise.
set_output_delay -clock clk -max 4.0 [get_ports {pd cmrst settle wake}]
set_output_delay -clock clk -min 0.0 [get_ports {pd cmrst settle wake}]
set_output_delay -clock clk -max 2.0 [get_ports strobe_en]
set_output_delay -clock clk -min 0.0 [get_ports strobe_en]
