Sanderling-clock reference oscillator alone, one period after start-up

* IREF and its reference diode stand in for the DAC, whose other gates load
* the line as in the chip. ON and the load buffer run from a bench supply, so
* the oscillator's own supply carries only its current.
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
IREF vbench irefg 20u
XREF irefg irefg 0 0 sg13_lv_nmos w=0.5u l=4u m=30
XDACGATES 0 irefg 0 0 sg13_lv_nmos w=0.5u l=4u m=119
VON onsource 0 pwl(0 0 100n 0 100.1n {vdd})
XONBUFFER on onsource vbench 0 sg13g2_buf_1

XOSC vdd 0 on irefg rcclk sanderling_rcosc
XLOAD loadout rcclk vbench 0 sg13g2_buf_1

.csparam half={vdd/2}

.control
save v(rcclk) i(vdd)
tran 1n 6u 0 1n

* The first half period starts from the reset ramp, so the period is read
* from the second rising edge
meas tran rcosc_first when v(rcclk)=$&half rise=1
meas tran rcosc_start when v(rcclk)=$&half rise=2
meas tran rcosc_stop when v(rcclk)=$&half rise=3
meas tran rcosc_high when v(rcclk)=$&half fall=2
meas tran rcosc_current avg i(vdd) from=$&rcosc_start to=$&rcosc_stop
let rcosc_khz = 1 / (rcosc_stop - rcosc_start) / 1e3
let rcosc_duty_pct = 100 * (rcosc_high - rcosc_start) / (rcosc_stop - rcosc_start)
let rcosc_start_us = (rcosc_first - 100n) * 1e6
let rcosc_supply_ua = -rcosc_current * 1e6
echo rcosc_khz = $&rcosc_khz
echo rcosc_duty_pct = $&rcosc_duty_pct
echo rcosc_start_us = $&rcosc_start_us
echo rcosc_supply_ua = $&rcosc_supply_ua
.endc
.end
