* sanderling_counter, ripple counter of kit flops for the drift tracker
.subckt sanderling_counter VDD VSS GCLK CLR_N N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1

* DIVIDER
* The gated ring clock toggles the first flop, so q0 runs at the divided
* ring's rate and the stages above count divided cycles.
XQ0 q0 q0n GCLK q0n CLR_N VDD VSS sg13g2_dfrbp_1

* RIPPLE STAGES
* Each stage toggles when the one below falls. Eleven stages hold 2,047
* counts, the whole count of a window (about 640 to 1,100).
XQ1 q1 q1n q0n q1n CLR_N VDD VSS sg13g2_dfrbp_1
XQ2 q2 q2n q1n q2n CLR_N VDD VSS sg13g2_dfrbp_1
XQ3 q3 q3n q2n q3n CLR_N VDD VSS sg13g2_dfrbp_1
XQ4 q4 q4n q3n q4n CLR_N VDD VSS sg13g2_dfrbp_1
XQ5 q5 q5n q4n q5n CLR_N VDD VSS sg13g2_dfrbp_1
XQ6 q6 q6n q5n q6n CLR_N VDD VSS sg13g2_dfrbp_1
XQ7 q7 q7n q6n q7n CLR_N VDD VSS sg13g2_dfrbp_1
XQ8 q8 q8n q7n q8n CLR_N VDD VSS sg13g2_dfrbp_1
XQ9 q9 q9n q8n q9n CLR_N VDD VSS sg13g2_dfrbp_1
XQ10 q10 q10n q9n q10n CLR_N VDD VSS sg13g2_dfrbp_1
XQ11 q11 q11n q10n q11n CLR_N VDD VSS sg13g2_dfrbp_1

* WIRE LOADS
* Each read line ends on a logic input of about 2 fF.
XCW1 q1 VSS cparasitic c=2f
XCW2 q2 VSS cparasitic c=2f
XCW3 q3 VSS cparasitic c=2f
XCW4 q4 VSS cparasitic c=2f
XCW5 q5 VSS cparasitic c=2f
XCW6 q6 VSS cparasitic c=2f
XCW7 q7 VSS cparasitic c=2f
XCW8 q8 VSS cparasitic c=2f
XCW9 q9 VSS cparasitic c=2f
XCW10 q10 VSS cparasitic c=2f
XCW11 q11 VSS cparasitic c=2f

* READ BRIDGE
* The flops are the kit cells at this crossing, so the count goes into the
* logic's digital inputs without another buffer. It is read only while the
* gate is closed. The counter is never cleared between windows, so the logic
* takes each window's count as the difference of two readings modulo 2048,
* which is exact because a window never reaches 2,048 counts.
aread [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1] [N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1] count_adc
.model count_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

.ends sanderling_counter
