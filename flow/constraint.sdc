# Correction logic constraints at 10 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# Odd stages and the flash decide after clk rises and are captured on the falling edge.
# Even stages decide after clk falls and are captured on the rising edge. Each code
# changes between 0 ns and 5 ns after its own edge.
set rising_codes  [get_ports {b1[*] b3[*] b5[*] bf[*]}]
set falling_codes [get_ports {b2[*] b4[*] b6[*]}]
set_input_delay {*}$outside -max 5.0 $rising_codes
set_input_delay {*}$outside -min 0.0 $rising_codes
set_input_delay {*}$outside -clock_fall -max 5.0 $falling_codes
set_input_delay {*}$outside -clock_fall -min 0.0 $falling_codes

# reset is released between clock edges
set_input_delay {*}$outside -max 5.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# pd is set and cleared while clk is low, within 5 ns of its falling edge
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports pd]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports pd]

set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
