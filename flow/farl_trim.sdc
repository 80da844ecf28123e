# Trim register: the column processor's serial port at 10 MHz

source /opt/signoff/sdc.tcl

create_clock -name trim_clk -period 100.0 [get_ports trim_clk]
set_clock_uncertainty -setup 0.25 [get_clocks trim_clk]
set_clock_uncertainty -hold 0.05 [get_clocks trim_clk]

# 5 % on every cell and net, data and clock
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The column processor launches trim_data and trim_load 1 to 10 ns after the falling trim_clk,
# and releases rst_n the same way, so rst_n gets recovery and removal checks rather than a false
# path. Every input but the clock takes the budget, so a new port can't go untimed.
# Each budget counts from the registers' mean clock arrival once the tree is built.
set outside [at_mean_arrival trim_clk]
set serial [all_inputs -no_clocks]
set_input_delay {*}$outside -clock_fall -max 10.0 $serial
set_input_delay {*}$outside -clock_fall -min 1.0 $serial

# The codes are static levels into the trim DAC drivers, so they only need to settle well
# inside the cycle after the load edge.
set_output_delay {*}$outside -max 50.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
