Sanderling-clock frequency at every code from 0 to 63, analog chain
.include ../circuit/sanderling_chain.spice
* Codes count up every 16 ns after 80 ns at code 0. Each bit is a clock of
* its own, so code k sits between 80n + k*16n and 80n + (k+1)*16n.
.param dwell=16n first=80n edge=100p

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en_src 0 pwl(0 0 2n 0 2.2n {vdd})
REN en_src en 50

* CODE THROUGH KIT BUFFERS
VB0 s0 0 pulse(0 {vdd} {first+dwell} {edge} {edge} {dwell-edge} {2*dwell})
VB1 s1 0 pulse(0 {vdd} {first+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
VB2 s2 0 pulse(0 {vdd} {first+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
VB3 s3 0 pulse(0 {vdd} {first+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
VB4 s4 0 pulse(0 {vdd} {first+16*dwell} {edge} {edge} {16*dwell-edge} {32*dwell})
VB5 s5 0 pulse(0 {vdd} {first+32*dwell} {edge} {edge} {32*dwell-edge} {64*dwell})
XD0 b0 s0 vdd 0 sg13g2_buf_1
XD1 b1 s1 vdd 0 sg13g2_buf_1
XD2 b2 s2 vdd 0 sg13g2_buf_1
XD3 b3 s3 vdd 0 sg13g2_buf_1
XD4 b4 s4 vdd 0 sg13g2_buf_1
XD5 b5 s5 vdd 0 sg13g2_buf_1

* ANALOG CHAIN
XCHAIN vdd 0 en iref b5 b4 b3 b2 b1 b0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f

.tran 10p {first+64*dwell-1n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
run
wrdata steps.dat v(clkout) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
