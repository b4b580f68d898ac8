Sanderling-clock mirror alone at the code-32 DAC current

* IIN sinks the DAC's code-32 output current, (base_units + 32) times
* unit_current_na of sizing/result.txt. VBP and VBN each drive one device of
* the starvers' size (starve_wn, starve_wp, starve_l and starve_fingers there)
* whose drain is held at mid-supply.
.param iin=58.67u swn=4.05u swp=12.15u sl=0.30u sng=2

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VEN en 0 {vdd}
IIN iin 0 {iin}

XMIRROR vdd 0 en iin vbp vbn sanderling_mirror

* STARVERS
VMIDN midn 0 {vdd/2}
XSN midn vbn 0 0 sg13_lv_nmos w={swn} l={sl} ng={sng}
VMIDP midp 0 {vdd/2}
XSP midp vbp vdd vdd sg13_lv_pmos w={swp} l={sl} ng={sng}

.control
op
let starve_n = -i(vmidn)
let starve_p = i(vmidp)
* A ring's period is a rise set by the PMOS starver plus a fall set by the
* NMOS one, so the pair counts as the harmonic mean of their currents.
let mirror_starve_n_ua = starve_n * 1e6
let mirror_starve_p_ua = starve_p * 1e6
let mirror_starve_ua = 2e6 / (1 / starve_n + 1 / starve_p)
let mirror_vbp = v(vbp)
let mirror_vbn = v(vbn)
echo mirror_starve_n_ua = $&mirror_starve_n_ua
echo mirror_starve_p_ua = $&mirror_starve_p_ua
echo mirror_starve_ua = $&mirror_starve_ua
echo mirror_vbp_v = $&mirror_vbp
echo mirror_vbn_v = $&mirror_vbn
.endc
.end
