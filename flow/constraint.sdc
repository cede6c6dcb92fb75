source /opt/signoff/sdc.tcl

# CLOCK
# CLK is the 4 MHz always-on clock.
create_clock -name clk -period 250 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ELECTRICAL
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every port leaves a fifth of the period outside the sequencer.
set outside [at_mean_arrival clk]
set inputs [get_ports {RST_N EN REFRESH MODE}]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 50 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
