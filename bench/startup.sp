Sanderling-clock start-up from enable at code 0, analog chain
.include ../circuit/sanderling_chain.spice
* IREF is present before EN, as on the chip. The code pins are held at 0
* through kit buffers.

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en_src 0 pwl(0 0 20n 0 20.2n {vdd})
REN en_src en 50

* CODE 0
XD0 b0 0 vdd 0 sg13g2_buf_1
XD1 b1 0 vdd 0 sg13g2_buf_1
XD2 b2 0 vdd 0 sg13g2_buf_1
XD3 b3 0 vdd 0 sg13g2_buf_1
XD4 b4 0 vdd 0 sg13g2_buf_1
XD5 b5 0 vdd 0 sg13g2_buf_1

* ANALOG CHAIN
XCHAIN vdd 0 en iref b5 b4 b3 b2 b1 b0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f

.tran 10p 320n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(en)
run
wrdata startup.dat v(clkout) v(en)
.endc
.end
