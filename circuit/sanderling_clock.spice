* Sanderling-clock top level

* Verilated search and tracker logic, built by make
.model sanderling_logic_cosim d_cosim simulation="$ROOT/build/sanderling_logic_cosim.so" delay=10p

.subckt sanderling_clock VDD VSS EN RST_N TRACK IREF REFCLK CLKOUT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE

* ANALOG CHAIN
XCHAIN VDD VSS EN IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLKOUT clkdiv sanderling_chain

* DIVIDER
* Reset by EN AND NOT DONE, so the search's only clock stops once the code is
* found and restarts with the next calibration.
XDIVRESET div_reset_n DONE EN VDD VSS sg13g2_nor2b_1
XDIVIDER div div_n clkdiv div_n div_reset_n VDD VSS sg13g2_dfrbp_1
XCWDIV div VSS cparasitic c=2f

* LOGIC
* The code and done pins are driven by the logic's own kit buffers.
XLOGIC VDD VSS div REFCLK RST_N EN TRACK rcclk n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE rc_on count_gate count_clr_n sanderling_logic

* DRIFT TRACKER
* The oscillator copies IREF on the DAC's reference gate line. The counter has
* a divider of its own behind the kit's clock gate, so the search's divider
* and clock stay stopped after DONE while the tracker counts.
XRCOSC VDD VSS rc_on IREF rcclk sanderling_rcosc
XCWIREF IREF VSS cparasitic c=10f   ; the gate line's run from the DAC to the oscillator
XCOUNTGATE count_clk clkdiv count_gate VDD VSS sg13g2_lgcp_1
XCOUNTER VDD VSS count_clk count_clr_n n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 sanderling_counter
XCWCOUNT count_clk VSS cparasitic c=2f

.ends sanderling_clock
