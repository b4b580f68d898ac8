* sanderling_mirror, wide-swing cascoded PMOS and NMOS bias mirror
.subckt sanderling_mirror VDD VSS EN IIN VBP VBN

* WIRE LOADS
XCWP VBP VSS cparasitic c=10f
XCWN VBN VSS cparasitic c=10f
XCWCP vcp VSS cparasitic c=10f
XCWCN vcn VSS cparasitic c=10f

* EN INVERTER
XENBN enb EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XENBP enb EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* PMOS DIODE
* The gate is taken from the cascode drain, so the DAC sees VDD - VSG and no more.
XP1 xp1 IIN VDD VDD sg13_lv_pmos w=8u l=0.5u ; starve_wp / mirror_ratio, starve_l (sizing/result.txt)
XP2 IIN vcp xp1 VDD sg13_lv_pmos w=8u l=0.5u ; same as XP1
XRBP IIN VBP VSS rppd w=0.5u l=5u ; 2.7 kohm, with XCFP keeps ring kicks off the diode

* PMOS COPY INTO THE NMOS DIODE
XP3 xp3 VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ; starve_wp, so the copy carries mirror_ratio x IIN
XP4 VBN vcp xp3 VDD sg13_lv_pmos w=12u l=0.5u ; same as XP3
XN2 VBN vcn xn1 VSS sg13_lv_nmos w=4u l=0.5u ; same as XN1
* XN1 copies the starver exactly, because a narrower NMOS runs 11% weaker per micron.
XN1 xn1 VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ; starve_wn, starve_l (sizing/result.txt)

* PMOS CASCODE BIAS
* vcp sits 0.5 (VDD - VSG) below VDD - VSG, which leaves XP1 0.2 to 0.4 V of VSD.
* While EN is low the branch is cut and XRPB holds vcp at VSS, so the cascodes
* conduct as soon as EN rises and the diode loop cannot stay at zero current.
XPEN1 spb enb VDD VDD sg13_lv_pmos w=2u l=0.13u
XPB1 ypb ypb spb VDD sg13_lv_pmos w=1.5u l=0.5u ; XP1 density at code 32
XRPT ypb vcp VSS rppd w=0.5u l=115u ; 60 kohm
XRPB vcp VSS VSS rppd w=0.5u l=115u ; 60 kohm

* NMOS CASCODE BIAS
XRNT VDD vcn VSS rppd w=0.5u l=115u ; 60 kohm
XRNB vcn ynb VSS rppd w=0.5u l=115u ; 60 kohm
XNB2 ynb ynb snb VSS sg13_lv_nmos w=0.5u l=0.5u ; XN1 density at code 32
XNEN2 snb EN VSS VSS sg13_lv_nmos w=1u l=0.13u

* FILTERS
XCFP VDD VBP cap_cmim w=10u l=10u ; 150 fF
XCFN VBN VSS cap_cmim w=10u l=10u ; 150 fF

* POWER-DOWN
XPUP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XPDN VBN enb VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends sanderling_mirror
