# Trim logic constraints

# Tester clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester and fuse inputs
# The tester places its edges within 10 ns of the clock and holds them for 2 ns after it. The fuse
# word is static by the time it is selected, so it takes the tester's budget.
set tester_inputs [get_ports {rst_n en trim_start fuse_valid fuse_code[*]}]
set_input_delay -clock clk -max 10 $tester_inputs
set_input_delay -clock clk -min 2 $tester_inputs

# Comparator decision
# The comparator regenerates within 15 ns of the strobe that this block launches, and its latch
# output is not expected to move sooner than 1 ns after the edge.
set_input_delay -clock clk -max 15 [get_ports comp_out]
set_input_delay -clock clk -min 1 [get_ports comp_out]

# Outputs to the analog blocks and the tester
# The switch drivers, the cap arrays and the comparator need 10 ns to settle before the next edge,
# and the tester strobes no later than that. Nothing on the macro samples them on the edge itself.
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Port drive, and the load of a switch gate and its route (pF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# Flat 5 % derate, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
