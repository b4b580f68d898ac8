# CLOCK
# clk is the ring divided by two. The search never runs it faster than f(32)
# at the fastest point, about 575 MHz.
set clk_period 1.7
create_clock -name clk -period $clk_period [get_ports clk]

# Covers the ring's period jitter (3 ps RMS) with room to spare.
set_clock_uncertainty -setup 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# refclk has no phase relation to clk and is caught by a two-flop
# synchroniser. rst_n and en clear the reset synchroniser at once, and its
# second flop releases the rest of the logic on clk. The input delay only
# starts their paths, and the bound keeps the wires to the first flops short.
set asynchronous [get_ports {refclk rst_n en}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# code drives the DAC switches and done goes to a host that latches the code
# on done. done rises a cycle after the last code write, so a one-period bound
# keeps the code settled at the pins before done.
set_max_delay $clk_period -to [get_ports {code[*] done}]
set_false_path -hold -to [get_ports {code[*] done}]
