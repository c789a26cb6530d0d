# amp_cal constraints

set period 50.0

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_input_transition 0.15 [get_ports {en pd cmp}]
set_load 0.01 [get_ports {tail[*] done}]

# The comparator decides at the falling edge of clk, so cmp is launched half a period ahead of the capture.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# en and pd clear every register at once. The release of en reaches the search only through the
# two-flop synchroniser, and that of pd through its own synchroniser while the gated clock is
# still stopped, so their recovery and removal checks are not real. Keep a loose bound on the wires.
set_input_delay -clock clk 0.0 [get_ports {en pd}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {en pd}]
set_false_path -hold -from [get_ports {en pd}]

# Tail DAC switch drivers
set_output_delay -clock clk -max 5.0 [get_ports {tail[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {tail[*] done}]
