* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
vrst_n rst_n 0 pwl(0 0 1n {vdd} 20n {vdd} 20.2n 0 {release - 2e-10} 0 {release} {vdd})
ven en 0 {vdd}

* REFERENCE
* The pulse is cut while it is low, so the last edge is a real one.
vref ref_pulse 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
bref ref_source 0 v = time < {ref_stop} ? v(ref_pulse) : 0
rref ref_source refclk 50

* DIVIDED CLOCK
* Frequency follows the code as f = f_base + code * f_step.
bcode code 0 v = (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / {vdd}
aosc code clock_d oscillator
.model oscillator d_osc cntl_array=[0 63] freq_array=[{f_base} {f_base + 63*f_step}]
+ duty_cycle=0.5 rise_delay=10p fall_delay=10p
aclock [clock_d] [clkdiv] clock_bridge
.model clock_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* TRACKER INPUTS
* TRACK and RCCLK low, and the counter's digital lines held at 0.
vtrack track 0 0
vrcclk rcclk 0 0
acount0 n1 count_low
acount1 n2 count_low
acount2 n3 count_low
acount3 n4 count_low
acount4 n5 count_low
acount5 n6 count_low
acount6 n7 count_low
acount7 n8 count_low
acount8 n9 count_low
acount9 n10 count_low
acount10 n11 count_low
.model count_low d_pulldown load=1e-12

* DEVICE UNDER TEST
xlogic vdd 0 clkdiv refclk rst_n en track rcclk n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1
+ b5 b4 b3 b2 b1 b0 done rc_on gate clr_n sanderling_logic
