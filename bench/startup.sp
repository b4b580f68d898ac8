Sanderling-clock start-up from enable at code 0, analog chain
.include ../circuit/sanderling_chain.spice
* IREF is present before EN, as on the chip. The code pins are held at 0.

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en_src 0 pwl(0 0 20n 0 20.2n {vdd})
REN en_src en 50

* ANALOG CHAIN AT CODE 0
XCHAIN vdd 0 en iref 0 0 0 0 0 0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f

.tran 10p 240n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout) v(en)
run
wrdata startup.dat v(clkout) v(en)
.endc
.end
