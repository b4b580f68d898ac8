.subckt sanderling_logic VDD VSS CLKDIV REFCLK RST_N EN TRACK RCCLK N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1
+ B5 B4 B3 B2 B1 B0 DONE RC_ON GATE CLR_N

* INPUT BUFFERS
xin_clkdiv clkdiv_buf CLKDIV VDD VSS sg13g2_buf_1
xin_refclk refclk_buf REFCLK VDD VSS sg13g2_buf_1
xin_rst_n  rst_n_buf  RST_N  VDD VSS sg13g2_buf_1
xin_en     en_buf     EN     VDD VSS sg13g2_buf_1
xin_track  track_buf  TRACK  VDD VSS sg13g2_buf_1
xin_rcclk  rcclk_buf  RCCLK  VDD VSS sg13g2_buf_1

* INPUT BRIDGES
ain [clkdiv_buf refclk_buf rst_n_buf en_buf track_buf rcclk_buf]
+ [clkdiv_d refclk_d rst_n_d en_d track_d rcclk_d] logic_adc
.model logic_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* LOGIC
* sanderling_logic_cosim is a d_cosim model defined at the top level. vlnggen
* puts d_cosim index 0 on the most significant bit of each vector:
*   inputs[16:0]  CLKDIV REFCLK RST_N EN TRACK RCCLK N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1
*   outputs[9:0]  B5 B4 B3 B2 B1 B0 DONE RC_ON GATE CLR_N
* N11 to N1 are digital nodes already, driven by the counter's own bridge.
alogic [clkdiv_d refclk_d rst_n_d en_d track_d rcclk_d N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1]
+ [b5_d b4_d b3_d b2_d b1_d b0_d done_d rc_on_d gate_d clr_n_d] sanderling_logic_cosim

* OUTPUT BRIDGES
aout [b5_d b4_d b3_d b2_d b1_d b0_d done_d rc_on_d gate_d clr_n_d]
+ [b5_out b4_out b3_out b2_out b1_out b0_out done_out rc_on_out gate_out clr_n_out] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p

* OUTPUT BUFFERS
xout_b5    B5    b5_out    VDD VSS sg13g2_buf_1
xout_b4    B4    b4_out    VDD VSS sg13g2_buf_1
xout_b3    B3    b3_out    VDD VSS sg13g2_buf_1
xout_b2    B2    b2_out    VDD VSS sg13g2_buf_1
xout_b1    B1    b1_out    VDD VSS sg13g2_buf_1
xout_b0    B0    b0_out    VDD VSS sg13g2_buf_1
xout_done  DONE  done_out  VDD VSS sg13g2_buf_1
xout_rc_on RC_ON rc_on_out VDD VSS sg13g2_buf_1
xout_gate  GATE  gate_out  VDD VSS sg13g2_buf_1
xout_clr_n CLR_N clr_n_out VDD VSS sg13g2_buf_1

.ends sanderling_logic
