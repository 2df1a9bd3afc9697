###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_clock_transition 0.1500 [get_clocks {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.5000 -clock [get_clocks {clk}] -min -add_delay [get_ports {det}]
set_input_delay 6.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {det}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {duty}]
set_input_delay 8.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {duty}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 8.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmrst}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmrst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {pd}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {pd}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {settle}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {settle}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {strobe_en}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {strobe_en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {wake}]
set_output_delay 4.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {wake}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {cmrst}]
set_load -pin_load 0.0100 [get_ports {pd}]
set_load -pin_load 0.0100 [get_ports {settle}]
set_load -pin_load 0.0100 [get_ports {strobe_en}]
set_load -pin_load 0.0100 [get_ports {wake}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {det}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {duty}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
