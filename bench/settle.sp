Sanderling-clock first trial after the settle wait, analog chain
.include ../circuit/sanderling_chain.spice
* The logic holds code 0 from EN until its settle wait ends, then sets B5
* and counts one reference cycle later for 16 cycles. The code here follows
* the same times, and the ring then runs on for a settled reading.
.param trial=200n edge=100p

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en_src 0 pwl(0 0 2n 0 2.2n {vdd})
REN en_src en 50

* CODE 0, THEN 32, THROUGH KIT BUFFERS
VB5 s5 0 pwl(0 0 {trial} 0 {trial+edge} {vdd})
XD5 b5 s5 vdd 0 sg13g2_buf_1
XD4 b4 0 vdd 0 sg13g2_buf_1
XD3 b3 0 vdd 0 sg13g2_buf_1
XD2 b2 0 vdd 0 sg13g2_buf_1
XD1 b1 0 vdd 0 sg13g2_buf_1
XD0 b0 0 vdd 0 sg13g2_buf_1

* ANALOG CHAIN
XCHAIN vdd 0 en iref b5 b4 b3 b2 b1 b0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f

.tran 10p {trial+420n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(b5)
run
wrdata settle.dat v(clkout) v(b5)
.endc
.end
