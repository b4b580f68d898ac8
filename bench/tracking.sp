Sanderling-clock tracking after calibration through a supply ramp, whole circuit
.include ../circuit/sanderling_chain.spice
.include ../circuit/sanderling_clock.spice
* The counter's twelve flops are XSPICE flops here (the counter check compares
* their count with the kit flops'); everything else is the circuit's own.
.include ../bench/counter_stand_in.spice

* TIMING
* TRACK is high before DONE rises, so N0 is learned at the calibrated code.
* DONE rises at 2.22 us at tt, RCCLK's first rising edge comes 0.53 us after
* it and the period is 1.051 us, so N0 is learned at the eighth edge, at about
* 10.11 us. The supply ramps from 1.20 to 1.08 V after that, inside the
* second window, and each later window can move the code by one. The
* envelope bench rests at code 17 from the trim's 14 at 1.08 V, 27 C: with
* a move at each window from the second on, the fifth window, decided at
* about 22.7 us, is the first that holds the code, and the run goes on to
* the sixth, at about 25.9 us, in case the second window does not move it.
* In the run of the tracking record the second and third windows moved the
* code to 16, the fourth held it there (its count inside the dead band), the
* fifth moved it to 17 and the sixth held it: the sixth window, not the
* fifth, was the first to hold the code at rest. That run had the 8-bit
* counter and a fixed H of 8; this deck has not been run since the counter
* holds the whole count. TRACK stays high throughout, so the kept N0 changes
* nothing here, and N0 near 836 gives H = (836 >> 7) + 2 = 8 as before.
.param ramp_at=10.3u ramp=0.4u stop=26.2u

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
* CHECKPOINTS
* The run stops at every whole microsecond from 3 us, writes what it has so
* far to tracking_part.dat and resumes, so that a run cut short still leaves
* a record to its last checkpoint. The loop's bound is the stop time above.
stop when time > 3u
run
let next = 3e-6
while next < 26e-6
  wrdata tracking_part.dat v(vdd) v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.rcclk) v(xdut.count_gate)
  echo checkpoint at $&next s
  delete all
  let next = next + 1e-6
  stop when time > $&next
  resume
end
wrdata tracking_part.dat v(vdd) v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.rcclk) v(xdut.count_gate)
delete all
resume
wrdata tracking.dat v(vdd) v(clkout) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.rcclk) v(xdut.count_gate)
.endc
.end
