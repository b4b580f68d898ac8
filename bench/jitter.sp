Sanderling-clock period jitter estimate from .noise of one biased stage
* The output of one stage is held at the trip point with its input at a
* rail, so the current into the hold is the starved charging current of a
* rising (input low) or falling (input high) edge, and its noise is what the
* node integrates over one stage delay. A period holds five rising and five
* falling delays, which add in power. A second run from 1 kHz to 400 MHz
* gives each edge's whole current noise, whose part above the white level is
* the slow noise of the bias lines and the starvers, common to every edge of
* a period. The estimate itself is worked out by the post script from the
* edge figures printed below.

* SUPPLY, REFERENCE AND BIAS AT CODE 32
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
VB5 b5 0 {vdd}
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
XDAC vdd 0 en iref b5 b4 b3 b2 b1 b0 iout sanderling_dac
XMIRROR vdd 0 en iout vbp vbn sanderling_mirror

* RING LOADING THE BIAS LINES
* The ring itself hangs on VBP and VBN, held still with EN low on its own pin.
XRING vdd 0 0 vbp vbn tap sanderling_ring

* THE STAGE
* The drawn ring is one flat cell after extraction, so make extract cuts its
* third stage out of the reduced extraction with the wiring on its output
* and inner nodes (layout/stage.py). Its devices carry the drawn diffusions
* and no pre-layout estimate.
.include ../build/reduced/sanderling_ring_stage.spice

* TRIP POINT
XTRIP vdd 0 vbp vbn trip trip sanderling_ring_stage_drawn

* STAGE UNDER TEST
VIN in 0 dc 0.6 ac 0
XSTAGE vdd 0 vbp vbn in out sanderling_ring_stage_drawn
VHOLD hold 0 dc 0.6
VSENSE out hold 0
HSENSE sense 0 VSENSE 1

.options sparse

.control
op
let vtrip = v(trip)
let vsupply = v(vdd)
set trip = "$&vtrip"
set supply = "$&vsupply"
alter vhold dc = $trip
echo "trip_v = $trip"

* rising edge, input low
alter vin dc = 0
op
let current = abs(i(vsense))
set rise_current = "$&current"
noise v(sense) vin lin 2 799e6 801e6
setplot previous
let density = onoise_spectrum[0]
set rise_density = "$&density"
noise v(sense) vin dec 5 1k 400meg
let total = onoise_total
set rise_total = "$&total"

* falling edge, input high
alter vin dc = $supply
op
let current = abs(i(vsense))
set fall_current = "$&current"
noise v(sense) vin lin 2 799e6 801e6
setplot previous
let density = onoise_spectrum[0]
set fall_density = "$&density"
noise v(sense) vin dec 5 1k 400meg
let total = onoise_total
set fall_total = "$&total"

* edge figures for the estimate
let rise_ua = $rise_current * 1e6
let fall_ua = $fall_current * 1e6
let rise_pa = $rise_density * 1e12
let fall_pa = $fall_density * 1e12
echo "rise_current_ua = $&rise_ua"
echo "fall_current_ua = $&fall_ua"
echo "rise_noise_pa_rthz = $&rise_pa"
echo "fall_noise_pa_rthz = $&fall_pa"
let rise_na = $rise_total * 1e9
let fall_na = $fall_total * 1e9
echo "rise_total_na = $&rise_na"
echo "fall_total_na = $&fall_na"
.endc
.end
