Sanderling-clock buffer alone, CLKOUT duty cycle from an 800 MHz tap

* IN is a 50.0% square wave with the ring's tap edges. The drawn ring on its
* own bench (code-32 current, tt) takes 195 to 205 ps from 10 to 90% at the
* tap, which a linear ramp of 250 ps from rail to rail matches. The pulse width
* leaves out one edge, so the mid-supply crossings are half a period apart.
.param period=1.25n edge=250p

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VIN in 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})

XBUFFER vdd 0 en in clkout clkdiv sanderling_buffer

* LOADS
CPIN clkout 0 50f
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1

.csparam half={vdd/2}

.control
save v(clkout)
tran 2p 9n 0 2p

* Two periods after the third, so both divider states load CLKDIV once
meas tran first_rise when v(clkout)=$&half rise=4
meas tran first_fall when v(clkout)=$&half fall=4
meas tran second_rise when v(clkout)=$&half rise=5
meas tran second_fall when v(clkout)=$&half fall=5
meas tran third_rise when v(clkout)=$&half rise=6
let buffer_duty_pct = 100 * (first_fall - first_rise + second_fall - second_rise) / (third_rise - first_rise)
echo buffer_duty_pct = $&buffer_duty_pct
.endc
.end
