current_design bilfold_logic

create_clock -name clk -period 5.0 [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The comparators decide at the rising edge and their latches hold the decision until the next
# one, so the decisions are timed from the rising edge into the falling-edge registers. The
# 1 ns covers the strobe driver, the decision (0.57 ns at slow_hot) and the output latch.
set decisions [get_ports {fine[*] coarse[*] replica}]
set_input_delay -clock clk -max 1.0 $decisions
set_input_delay -clock clk -min 0.0 $decisions

# reset is released at a rising edge, half a period ahead of the registers
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# The bias raises ready at any phase into a two-stage synchroniser, so its wire is only bounded
# to half a period and has no hold check. The input delay gives the port a clock for
# check_setup, and the max delay replaces its setup check.
set_input_delay -clock clk 0.0 [get_ports bias_ready]
set_max_delay -ignore_clock_latency 2.5 -from [get_ports bias_ready]
set_false_path -hold -from [get_ports bias_ready]

# The outputs leave at a falling edge, and 2 ns of the next period is left for the wire and
# the receiver.
set_output_delay -clock clk -clock_fall -max 2.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
