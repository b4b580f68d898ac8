* sanderling_ring, five current-starved inverters

* ONE STAGE
.subckt sanderling_ring_stage VDD VSS VBP VBN IN OUT
+ wn=0.8u wp=1.6u l=0.13u swn=4u swp=12u sl=0.5u
XSP p VBP VDD VDD sg13_lv_pmos w={swp} l={sl}   ; starver
XP OUT IN p VDD sg13_lv_pmos w={wp} l={l}       ; switching pair
XN OUT IN s VSS sg13_lv_nmos w={wn} l={l}
XSN s VBN VSS VSS sg13_lv_nmos w={swn} l={sl}   ; starver
XCW OUT VSS cparasitic c=1f
.ends sanderling_ring_stage

.subckt sanderling_ring VDD VSS EN VBP VBN TAP
+ wn=0.8u wp=1.6u l=0.13u swn=4u swp=12u sl=0.5u

* STAGES
* Hand first cut: switching pair 0.8u/1.6u at 0.13u and starvers 4u/12u at
* 0.5u, chosen from ring runs with ideal bias so that 800 MHz needs about
* 41 uA at tt, 70 uA at ss, 1.08 V, -20 C and 37 uA at ff, 1.32 V, 85 C.
XS1 VDD VSS VBP VBN TAP N1 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}
XS2 VDD VSS VBP VBN N1 N2 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}
XS3 VDD VSS VBP VBN N2 N3 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}
XS4 VDD VSS VBP VBN N3 N4 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}
XS5 VDD VSS VBP VBN N4 TAP sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl}

* ENABLE HOLD
* A PMOS pull-up gated by EN holds N2 high while EN is low. It needs no inverted
* enable, whereas an NMOS to VSS would need a two-transistor inverter inside the ring.
XHOLD N2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; minimum size, off while running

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
