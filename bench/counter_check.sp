Sanderling-clock counter check, kit flops against the tracking run's XSPICE flops
.include ../circuit/sanderling_counter.spice
* The tracking run counts with bench/counter_stand_in.spice. This deck runs
* as it is, with the kit flops, and again with that include line changed to
* the stand-in; the two runs read the same count at every closed period.
* With the eleven ripple stages both read 397 and 795 at tt, in a hand run
* through sanderling.tracking check (39 CPU minutes for both), so the lines
* above the eighth count too.

* SUPPLY
VDD vdd 0 {vdd}

* GATED CLOCK
* The divided ring at the tt trim, 794.8 MHz, with 40 ps edges, through the
* kit's clock gate and the top level's 2 fF wire load, as on the chip.
VCLK clkdiv 0 pulse(0 {vdd} 0 40p 40p 589p 1.258n)
XCOUNTGATE count_clk clkdiv gate VDD 0 sg13g2_lgcp_1
XCWCOUNT count_clk 0 cparasitic c=2f

* WINDOWS
* Cleared until 20 ns, then two windows like the tracker's: 1 us open, 0.2 us
* closed, with the gate and the clear driven as the logic's kit buffers drive
* them.
VGATE gate_src 0 pwl(0 0 30n 0 30.1n {vdd} 1.03u {vdd} 1.0301u 0 1.23u 0 1.2301u {vdd} 2.23u {vdd} 2.2301u 0)
RGATE gate_src gate 500
VCLR clr_src 0 pwl(0 0 20n 0 20.1n {vdd})
RCLR clr_src clr_n 500

* COUNTER
* The count lines are digital nodes in both runs and are written as they are.
* A bridge back to analog lines made the stand-in's run stop with 'timestep
* too small' at 482 ns.
XCOUNTER vdd 0 count_clk clr_n n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 sanderling_counter

.tran 10p 2.4u 0 10p
.control
save v(gate)
run
eprvcd n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 > counter.vcd
.endc
.end
