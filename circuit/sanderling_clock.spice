* Sanderling-clock top level

* Verilated calibration logic, built by make
.model sanderling_cal_cosim d_cosim simulation="$ROOT/build/sanderling_cal_cosim.so" delay=10p

.subckt sanderling_clock VDD VSS EN RST_N IREF REFCLK CLKOUT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* ANALOG CHAIN
XDAC VDD VSS EN IREF b5 b4 b3 b2 b1 b0 iout sanderling_dac
XMIRROR VDD VSS EN iout vbp vbn sanderling_mirror
XRING VDD VSS EN vbp vbn tap sanderling_ring
XBUFFER VDD VSS EN tap CLKOUT clkdiv sanderling_buffer

* DIVIDER
* Reset by EN AND NOT DONE, so the logic's only clock stops once the code is
* found and restarts with the next calibration.
XDIVRESET div_reset_n done EN VDD VSS sg13g2_nor2b_1
XDIVIDER div div_n clkdiv div_n div_reset_n VDD VSS sg13g2_dfrbp_1
XCWDIV div VSS cparasitic c=2f

* LOGIC
XCAL VDD VSS div REFCLK RST_N EN b5 b4 b3 b2 b1 b0 done sanderling_cal

* PINS
XPIN5 CODE5 b5 VDD VSS sg13g2_buf_1
XPIN4 CODE4 b4 VDD VSS sg13g2_buf_1
XPIN3 CODE3 b3 VDD VSS sg13g2_buf_1
XPIN2 CODE2 b2 VDD VSS sg13g2_buf_1
XPIN1 CODE1 b1 VDD VSS sg13g2_buf_1
XPIN0 CODE0 b0 VDD VSS sg13g2_buf_1
XPINDONE DONE done VDD VSS sg13g2_buf_1

.ends sanderling_clock
