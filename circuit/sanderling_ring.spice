* sanderling_ring, five current-starved inverters

.subckt sanderling_ring VDD VSS EN VBP VBN TAP
+ wn=0.30u wp=0.60u l=0.13u swn=4.0u swp=12.0u sl=0.50u

* STAGE 1 (TAP to N1)
XSP1 P1 VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starve_wp, starve_l in sizing/result.txt
XP1 N1 TAP P1 VDD sg13_lv_pmos w={wp} l={l}       ; ring_wp, ring_l in sizing/result.txt
XN1 N1 TAP S1 VSS sg13_lv_nmos w={wn} l={l}       ; ring_wn, ring_l in sizing/result.txt
XSN1 S1 VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starve_wn, starve_l in sizing/result.txt

* STAGE 2 (N1 to N2)
XSP2 P2 VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starve_wp, starve_l in sizing/result.txt
XP2 N2 N1 P2 VDD sg13_lv_pmos w={wp} l={l}        ; ring_wp, ring_l in sizing/result.txt
XN2 N2 N1 S2 VSS sg13_lv_nmos w={wn} l={l}        ; ring_wn, ring_l in sizing/result.txt
XSN2 S2 VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starve_wn, starve_l in sizing/result.txt

* STAGE 3 (N2 to N3)
XSP3 P3 VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starve_wp, starve_l in sizing/result.txt
XP3 N3 N2 P3 VDD sg13_lv_pmos w={wp} l={l}        ; ring_wp, ring_l in sizing/result.txt
XN3 N3 N2 S3 VSS sg13_lv_nmos w={wn} l={l}        ; ring_wn, ring_l in sizing/result.txt
XSN3 S3 VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starve_wn, starve_l in sizing/result.txt

* STAGE 4 (N3 to N4)
XSP4 P4 VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starve_wp, starve_l in sizing/result.txt
XP4 N4 N3 P4 VDD sg13_lv_pmos w={wp} l={l}        ; ring_wp, ring_l in sizing/result.txt
XN4 N4 N3 S4 VSS sg13_lv_nmos w={wn} l={l}        ; ring_wn, ring_l in sizing/result.txt
XSN4 S4 VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starve_wn, starve_l in sizing/result.txt

* STAGE 5 (N4 to TAP)
XSP5 P5 VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starve_wp, starve_l in sizing/result.txt
XP5 TAP N4 P5 VDD sg13_lv_pmos w={wp} l={l}       ; ring_wp, ring_l in sizing/result.txt
XN5 TAP N4 S5 VSS sg13_lv_nmos w={wn} l={l}       ; ring_wn, ring_l in sizing/result.txt
XSN5 S5 VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starve_wn, starve_l in sizing/result.txt

* ENABLE HOLD
* A PMOS pull-up gated by EN holds N2 high while EN is low. It needs no inverted
* enable, whereas an NMOS to VSS would need a two-transistor inverter inside the ring.
XHOLD N2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum size, off while running

* WIRE LOADS
XCW1 N1 VSS cparasitic c=1f
XCW2 N2 VSS cparasitic c=1f
XCW3 N3 VSS cparasitic c=1f
XCW4 N4 VSS cparasitic c=1f
XCW5 TAP VSS cparasitic c=1f

* DUMMY BUFFER INPUTS
* Each node except TAP carries a copy of the buffer's input pair, so all five
* stages see the same load.
XDN1 VSS N1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDP1 VDD N1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XDN2 VSS N2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDP2 VDD N2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XDN3 VSS N3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDP3 VDD N3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XDN4 VSS N4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XDP4 VDD N4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u

.ends sanderling_ring
