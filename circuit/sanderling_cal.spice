.subckt sanderling_cal VDD VSS CLKDIV REFCLK RST_N EN B5 B4 B3 B2 B1 B0 DONE

* INPUT BUFFERS
xin_clkdiv clkdiv_buf CLKDIV VDD VSS sg13g2_buf_1
xin_refclk refclk_buf REFCLK VDD VSS sg13g2_buf_1
xin_rst_n  rst_n_buf  RST_N  VDD VSS sg13g2_buf_1
xin_en     en_buf     EN     VDD VSS sg13g2_buf_1

* INPUT BRIDGES
ain [clkdiv_buf refclk_buf rst_n_buf en_buf] [clkdiv_d refclk_d rst_n_d en_d] cal_adc
.model cal_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p

* LOGIC
* sanderling_cal_cosim is a d_cosim model defined at the top level. vlnggen
* puts d_cosim index 0 on the most significant bit of each vector:
*   inputs[3:0]   CLKDIV REFCLK RST_N EN
*   outputs[6:0]  B5 B4 B3 B2 B1 B0 DONE
acal [clkdiv_d refclk_d rst_n_d en_d] [b5_d b4_d b3_d b2_d b1_d b0_d done_d] sanderling_cal_cosim

* OUTPUT BRIDGES
aout [b5_d b4_d b3_d b2_d b1_d b0_d done_d] [b5_out b4_out b3_out b2_out b1_out b0_out done_out] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p

* OUTPUT BUFFERS
xout_b5   B5   b5_out   VDD VSS sg13g2_buf_1
xout_b4   B4   b4_out   VDD VSS sg13g2_buf_1
xout_b3   B3   b3_out   VDD VSS sg13g2_buf_1
xout_b2   B2   b2_out   VDD VSS sg13g2_buf_1
xout_b1   B1   b1_out   VDD VSS sg13g2_buf_1
xout_b0   B0   b0_out   VDD VSS sg13g2_buf_1
xout_done DONE done_out VDD VSS sg13g2_buf_1

.ends sanderling_cal
