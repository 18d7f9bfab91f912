# Test sequencer constraints, 50 MHz

source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every output drives one level shifter, whose input gates (a 100 um wide hv
# PMOS and two hv NMOS) come to about 0.25 pF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.25 [all_outputs]

# inputs
# RST_N, TEST and STROBE come from the tester with no relation to CLK and each
# goes into a two-stage synchroniser (RST_N only for its release). The delay
# below merely gives each port a clock, and the on-chip path is bounded to a
# fifth of the period with no hold check.
set async_inputs [get_ports {rst_n test[*] strobe}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 4.0
set_false_path -hold -from $async_inputs

# outputs
# The level shifters and the interlocks after them get half a cycle, which
# is far inside the two-cycle break-before-make gaps.
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
