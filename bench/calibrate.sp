Sanderling-clock calibration from reset release to done, whole circuit
.include ../circuit/sanderling_chain.spice
.include ../circuit/sanderling_clock.spice

* IDLE COUNTER
* TRACK is low, so the tracker's counter is held cleared behind its closed
* clock gate, and its twelve flops neither switch nor load anything that the
* calibration sees. They are left out here, because idle flops as transistors
* would about triple this run's CPU time, and the count inputs are held at
* zero in their place. The clock gate itself is simulated.
.subckt sanderling_counter VDD VSS GCLK CLR_N N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1
aidle11 N11 idle_count
aidle10 N10 idle_count
aidle9 N9 idle_count
aidle8 N8 idle_count
aidle7 N7 idle_count
aidle6 N6 idle_count
aidle5 N5 idle_count
aidle4 N4 idle_count
aidle3 N3 idle_count
aidle2 N2 idle_count
aidle1 N1 idle_count
.model idle_count d_pulldown(load=1f)
.ends sanderling_counter

* SUPPLY AND REFERENCE
* iref_scale moves the whole trim curve, so a row can place the first trial
* where it wants it.
.param iref_scale=1
VDD vdd 0 {vdd}
IREF vdd iref {20u*iref_scale}

* PINS
* EN rises and RST_N is pulled low together, and RST_N is released 20 ns later
* so the Verilated reset sees a real edge.
VEN en_src 0 pwl(0 0 5n 0 5.2n {vdd})
REN en_src en 50
VRST rst_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
RRST rst_src rst_n 50
VTRACK track_src 0 0
RTRACK track_src track 50

* REFERENCE CLOCK
* The host stops the reference once DONE is seen.
VREF ref_ideal 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
BREF ref_src 0 v = v(ref_ideal) * (v(done) < {vdd/2} ? 1 : 0)
RREF ref_src refclk 50

* DEVICE UNDER TEST
XDUT vdd 0 en rst_n track iref refclk clkout code5 code4 code3 code2 code1 code0 done sanderling_clock
CLOAD clkout 0 50f
CPIN5 code5 0 5f
CPIN4 code4 0 5f
CPIN3 code3 0 5f
CPIN2 code2 0 5f
CPIN1 code1 0 5f
CPIN0 code0 0 5f
CPINDONE done 0 5f

.tran 10p 2.32u

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rst_n) i(vdd)
run
wrdata calibrate.dat v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(rst_n) i(vdd)
.endc
.end
