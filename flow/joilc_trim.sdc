current_design joilc_trim

# CLOCK
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The tester changes RST_N, TRIM and CODE_IN on the falling edge of CLK, half a period
# ahead of the rising edge that samples them.
set tester_inputs [get_ports {rst_n trim code_in[*]}]
set_input_delay -clock clk -clock_fall -max 10 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0 $tester_inputs
set_input_transition 0.1 [get_ports {clk rst_n trim code_in[*]}]

# The comparator is strobed on the falling edge of CLK and its SR latch holds the decision
# until the next strobe. We give the latch 40 ns of the 100 ns low phase, because it
# regenerates slowly from the sub-millivolt inputs that a search can meet near the threshold.
set_input_delay -clock clk -clock_fall -max 40 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports decision]

# OUTPUTS
# code_out must reach the kit's and2 gates at the DAC switches within 10 ns of the rising
# edge, so the tail current, the tank and the detector filter have 90 ns to settle before
# the comparator's strobe on the falling edge.
set_output_delay -clock clk -clock_fall -max 90 [get_ports {code_out[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {code_out[*]}]

# The tester reads DONE on the falling edge.
set_output_delay -clock clk -clock_fall -max 10 [get_ports done]
set_output_delay -clock clk -clock_fall -min 0 [get_ports done]

# An and2_4 input (2.3 fF) and the wire across the macro, taken for DONE's pin too
set_load 0.01 [all_outputs]
