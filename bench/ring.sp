Sanderling-clock ring alone at the code-32 starving current

* Diodes of the starvers' size carry the code-32 current (starve_current_code32_ua
* of sizing/result.txt), and 2 pF on each line stands in for the mirror's filters.
* The diode sizes must follow starve_wn, starve_wp, starve_l and starve_fingers there.
.param swn=4.05u swp=12.15u sl=0.30u sng=2 ibias=113.23u

* SUPPLIES
* The bias has a supply of its own, so the ring's current is read alone.
VDDR vddr 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 PWL(0 0 0.2n 0 0.22n {vdd})

* BIAS DIODES
IBN vddb vbn {ibias}
XDN vbn vbn 0 0 sg13_lv_nmos w={swn} l={sl} ng={sng}
CBN vbn 0 2p
IBP vbp 0 {ibias}
XDP vbp vbp vddb vddb sg13_lv_pmos w={swp} l={sl} ng={sng}
CBP vbp vddb 2p

XRING vddr 0 en vbp vbn tap sanderling_ring

* BUFFER INPUT
XBN 0 tap 0 0 sg13_lv_nmos w=0.42u l=0.13u
XBP vddr tap vddr vddr sg13_lv_pmos w=0.84u l=0.13u

.csparam half={vdd/2}

.control
save v(tap) i(vddr)
tran 10p 30n 0 10p

* Ten periods from the fifth rising edge, well past start-up
meas tran ring_start when v(tap)=$&half rise=5
meas tran ring_stop when v(tap)=$&half rise=15
meas tran ring_current avg i(vddr) from=$&ring_start to=$&ring_stop
let ring_code32_mhz = 10 / (ring_stop - ring_start) / 1e6
let ring_supply_ua = -ring_current * 1e6
echo ring_code32_mhz = $&ring_code32_mhz
echo ring_supply_ua = $&ring_supply_ua
.endc
.end
