current_design zcd_test

# CLOCKS
create_clock -name clk -period 20 [get_ports clk]

# The loop's shortest period is about 30 ns at the fast corner, and it is constrained at
# 10 ns to leave a threefold margin.
create_clock -name ring -period 10 [get_ports ring]

# PORTS
set_input_delay 4 -clock clk [get_ports {rst_n start}]
set_output_delay 4 -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The clocks are asynchronous, so each crossing is held to a bound rather than to an edge.
# Clock groups would leave the counter's reset from clear and rst_n untimed.
set_false_path -hold -from [get_clocks clk] -to [get_clocks ring]
set_false_path -hold -from [get_clocks ring] -to [get_clocks clk]

# window and request reach their first synchroniser stage, and the reset release reaches every
# ring-domain flop, within one ring period. The window rises one clk period after the release,
# so the release is complete first.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ring] 10

# enable, timing and count are held to one clk period. The count is copied only once enable
# has been seen low, at least one clk period after its last change.
set_max_delay -ignore_clock_latency -from [get_clocks ring] -to [get_clocks clk] 20
