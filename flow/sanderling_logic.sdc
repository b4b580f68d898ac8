# CLOCKS
# clk is the ring divided by two. The search never runs it faster than f(32)
# at the fastest point, about 575 MHz.
set clk_period 1.7
create_clock -name clk -period $clk_period [get_ports clk]

# rcclk is the reference oscillator, near 1 MHz. It is timed as a 2 MHz
# clock, well above its fastest rate.
set rcclk_period 500
create_clock -name rcclk -period $rcclk_period [get_ports rcclk]

# Covers the ring's period jitter (3 ps RMS) with room to spare.
set_clock_uncertainty -setup 0.05 [get_clocks clk]

# CLOCK CROSSINGS
# The search's code and DONE reach the tracker only once they are frozen.
# The tracker is released by DONE AND TRACK through its own two-flop
# synchroniser, and the oscillator starts a few hundred ns after RC_ON, so
# its first edge comes long after the code stopped. DONE also clears the
# tracked code, and it falls asynchronously and rises only while rcclk is
# stopped. The two clocks are therefore asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks rcclk]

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
# second flop releases the rest of the logic on clk. track clears the
# tracker's release synchroniser at once. The input delay only starts their
# paths, and the bound keeps the wires to the first flops short.
set asynchronous [get_ports {refclk rst_n en track}]
set_input_delay 0 -clock clk $asynchronous
set_input_delay 0 -clock rcclk -add_delay [get_ports track]
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# COUNT
# The counter stops a few ns after the gate closes on a rising edge and is
# read on the falling edge half a period later. It moves again only after
# the gate opens on the next rising edge.
set_input_delay 20 -max -clock rcclk [get_ports {count[*]}]
set_input_delay 0 -min -clock rcclk [get_ports {count[*]}]

# OUTPUTS
# code drives the DAC switches and done goes to a host that latches the code
# on done. done rises a cycle after the last code write, so a one-period bound
# keeps the code settled at the pins before done. rc_on is combinational from
# the ports and done, and gate and clr_n go to the counter, so the same bound
# keeps them short.
set outputs [get_ports {code[*] done rc_on gate clr_n}]
set_max_delay $clk_period -to $outputs
set_false_path -hold -to $outputs
