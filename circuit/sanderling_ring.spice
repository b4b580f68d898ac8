* sanderling_ring, five current-starved inverters

* ONE STAGE
* The starvers sit at the rails and the switching pair at the output. With the
* switches at the rails the switch's drop comes off the starver's gate-source
* voltage instead of its drain headroom, and such a ring ran at a third to a
* half of the frequency per microampere, with f following the current only to
* the 0.45 to 0.7 power. The starvers are split into fingers of at most 10 um,
* because the kit's PMOS model loses current per micron on wider single fingers.
* The ring is drawn, so the output wiring comes from extraction.
.subckt sanderling_ring_stage VDD VSS VBP VBN IN OUT
+ wn=2.01u wp=4.02u l=0.13u             ; ring_wn, ring_wp, ring_l of sizing/result.txt
+ swn=4.05u swp=12.15u sl=0.30u sng=2   ; starve_wn, starve_wp, starve_l, starve_fingers of sizing/result.txt
XSP p VBP VDD VDD sg13_lv_pmos w={swp} l={sl} ng={sng}   ; starver, sizing/result.txt
XP OUT IN p VDD sg13_lv_pmos w={wp} l={l}                 ; switching pair, sizing/result.txt
XN OUT IN s VSS sg13_lv_nmos w={wn} l={l}
XSN s VBN VSS VSS sg13_lv_nmos w={swn} l={sl} ng={sng}   ; starver, sizing/result.txt
.ends sanderling_ring_stage

.subckt sanderling_ring VDD VSS EN VBP VBN TAP
+ wn=2.01u wp=4.02u l=0.13u             ; ring_wn, ring_wp, ring_l of sizing/result.txt
+ swn=4.05u swp=12.15u sl=0.30u sng=2   ; starve_wn, starve_wp, starve_l, starve_fingers of sizing/result.txt

* STAGES
XS1 VDD VSS VBP VBN TAP N1 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}
XS2 VDD VSS VBP VBN N1 N2 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}
XS3 VDD VSS VBP VBN N2 N3 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}
XS4 VDD VSS VBP VBN N3 N4 sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}
XS5 VDD VSS VBP VBN N4 TAP sanderling_ring_stage wn={wn} wp={wp} l={l} swn={swn} swp={swp} sl={sl} sng={sng}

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
