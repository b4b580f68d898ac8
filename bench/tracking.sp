Sanderling-clock tracking after calibration through a supply ramp, whole circuit
.include ../circuit/sanderling_chain.spice
.include ../circuit/sanderling_clock.spice
.include ../circuit/sanderling_counter.spice
* TRACK is high before DONE rises, so N0 is learned at the calibrated code.
* The supply ramps from 1.20 to 1.08 V after N0 is learned, and the run goes
* on until the tracker has come to rest.
.param ramp_at=10u ramp=1u stop=34u

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 {vdd} {ramp_at} {vdd} {ramp_at+ramp} {vdd-0.12})
IREF vdd iref 20u

* PINS
VEN en_src 0 pwl(0 0 5n 0 5.2n {vdd})
REN en_src en 50
VRST rst_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
RRST rst_src rst_n 50
VTRACK track_src 0 pwl(0 0 5n 0 5.2n {vdd})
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

* The output is interpolated to 100 ps, which keeps the record small and
* still puts eight points in every period of the clock. The step ceiling
* stays at 10 ps.
.options interp
.tran 100p {stop} 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.rcclk) v(xdut.count_gate)
run
wrdata tracking.dat v(vdd) v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.rcclk) v(xdut.count_gate)
.endc
.end
