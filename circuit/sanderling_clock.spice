* Sanderling-clock top level

* Verilated calibration logic, built by make
.model sanderling_cal_cosim d_cosim simulation="$ROOT/build/sanderling_cal_cosim.so" delay=10p

.subckt sanderling_clock VDD VSS EN RST_N IREF REFCLK CLKOUT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* ANALOG CHAIN
XCHAIN VDD VSS EN IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLKOUT clkdiv sanderling_chain

* DIVIDER
* Reset by EN AND NOT DONE, so the logic's only clock stops once the code is
* found and restarts with the next calibration.
XDIVRESET div_reset_n DONE EN VDD VSS sg13g2_nor2b_1
XDIVIDER div div_n clkdiv div_n div_reset_n VDD VSS sg13g2_dfrbp_1
XCWDIV div VSS cparasitic c=2f

* LOGIC
* The code and done pins are driven by the logic's own kit buffers.
XCAL VDD VSS div REFCLK RST_N EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE sanderling_cal

.ends sanderling_clock
