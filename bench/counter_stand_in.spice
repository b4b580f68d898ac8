* sanderling_counter as XSPICE flops, for the tracking run alone
* The same ports and count as circuit/sanderling_counter.spice: a toggle flop
* on the gated clock and eleven ripple stages that count its falling edges.
* The kit flops as transistors double the whole circuit's cost a simulated
* microsecond, so the tracking run counts with these, and the counter check
* runs both on one gated clock and compares their counts.
.subckt sanderling_counter VDD VSS GCLK CLR_N N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1

* PIN LOADS
* The kit flop's CLK pin (2.8 fF) and twelve RESET_B pins (5.1 fF each) in
* the typical Liberty, so the clock gate and the clear line see the same load.
CGCLK GCLK VSS 2.8f
CCLR CLR_N VSS 61f

* INPUT BRIDGE
ain [GCLK CLR_N] [clock cleared_n] stand_in_adc
.model stand_in_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
aclr cleared_n cleared stand_in_inv
.model stand_in_inv d_inverter rise_delay=10p fall_delay=10p

* FLOPS
* 200 ps from clock to output, the kit flop's delay at a light load in the
* typical Liberty. The count is read only while the gate is closed, so the
* ripple's delay does not enter any reading.
aq0 q0n clock null cleared q0 q0n stand_in_flop
aq1 q1n q0n null cleared N1 q1n stand_in_flop
aq2 q2n q1n null cleared N2 q2n stand_in_flop
aq3 q3n q2n null cleared N3 q3n stand_in_flop
aq4 q4n q3n null cleared N4 q4n stand_in_flop
aq5 q5n q4n null cleared N5 q5n stand_in_flop
aq6 q6n q5n null cleared N6 q6n stand_in_flop
aq7 q7n q6n null cleared N7 q7n stand_in_flop
aq8 q8n q7n null cleared N8 q8n stand_in_flop
aq9 q9n q8n null cleared N9 q9n stand_in_flop
aq10 q10n q9n null cleared N10 q10n stand_in_flop
aq11 q11n q10n null cleared N11 q11n stand_in_flop
.model stand_in_flop d_dff clk_delay=200p reset_delay=200p rise_delay=10p fall_delay=10p ic=0

.ends sanderling_counter
