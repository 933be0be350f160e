# Decimator constraints

set period 3906.25
set code_inputs [get_ports {HI LO T[*]}]

# Define the 256 kHz clock
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Bound the inputs to 2 to 20 ns after the CLK fall
# The codes change just after the fall that samples them, so the minimum
# delay is what the hold checks rest on.
set_input_delay -clock clk -clock_fall -max 20 $code_inputs
set_input_delay -clock clk -clock_fall -min 2 $code_inputs
set_input_delay -clock clk -clock_fall -max 20 [get_ports RST_N]
set_input_delay -clock clk -clock_fall -min 2 [get_ports RST_N]

# Bound the outputs, read on the next CLK fall
set_output_delay -clock clk -clock_fall -max 20 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]
