* sanderling_mirror, wide-swing cascoded PMOS and NMOS bias mirror
.subckt sanderling_mirror VDD VSS EN IIN VBP VBN

* EN INVERTER
XENBN enb EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u   ; static, minimum useful size
XENBP enb EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* PMOS DIODE
* The gate is taken below the cascode, so the DAC sees VDD - VSG and no more.
* XP1 and XP3 are matched at tt against starver-sized diodes, because their
* drain voltages under the cascodes differ from a diode's.
XP1 xp1 IIN VDD VDD sg13_lv_pmos w=6.70u l=0.30u ng=1   ; mirror_xp1_w, mirror_xp1_ng, starve_l of sizing/result.txt
XP2 IIN vcp xp1 VDD sg13_lv_pmos w=6.70u l=0.3u ng=1    ; XP1's size from sizing/result.txt, so its VSG leaves XP1 room at ss, 1.08 V
XRBP IIN VBP VSS rppd w=0.5u l=2u               ; 1.1 kohm, with XCFP keeps ring kicks off the diode

* PMOS COPY INTO THE NMOS DIODE
XP3 xp3 VBP VDD VDD sg13_lv_pmos w=11.05u l=0.30u ng=2   ; mirror_xp3_w, starve_fingers, starve_l of sizing/result.txt
XP4 VBN vcp xp3 VDD sg13_lv_pmos w=11.05u l=0.3u ng=2    ; cascode of XP3, its size from sizing/result.txt
XN2 VBN vcn xn1 VSS sg13_lv_nmos w=4.05u l=0.30u ng=2    ; cascode of XN1, its size from sizing/result.txt
XN1 xn1 VBN VSS VSS sg13_lv_nmos w=4.05u l=0.30u ng=2    ; mirror_xn1_w of sizing/result.txt, the NMOS starver's own size

* PMOS CASCODE BIAS
* vcp sits a fifth of the way up to VDD - VSG, close to VSS, because at ss and
* 1.08 V the diode needs all but about 0.1 V of the supply. While EN is low
* the branch is cut and XRPB holds vcp at VSS.
XPEN1 spb enb VDD VDD sg13_lv_pmos w=2u l=0.13u   ; switch, a few mV at the branch's 4 uA
XPB1 ypb ypb spb VDD sg13_lv_pmos w=1u l=0.5u   ; about XP1's current density at code 32
XRPT ypb vcp VSS rppd w=0.5u l=180u             ; 96 kohm
XRPB vcp VSS VSS rppd w=0.5u l=45u              ; 24 kohm

* NMOS CASCODE BIAS
XRNT VDD vcn VSS rppd w=0.5u l=115u             ; 60 kohm
XRNB vcn ynb VSS rppd w=0.5u l=115u             ; 60 kohm
XNB2 ynb ynb snb VSS sg13_lv_nmos w=0.5u l=0.5u ; about XN1's current density at code 32
XNEN2 snb EN VSS VSS sg13_lv_nmos w=1u l=0.13u   ; switch, a few mV at the branch's 4 uA

* FILTERS
* About 0.3 pF each. Without them the starvers' gate kicks move the bias by
* tens of millivolts every cycle, and at 0.9 pF the bias took 40 ns to settle
* after a code step, longer than a code's dwell in the steps bench.
XCFP VDD VBP cap_cmim w=14u l=14u
XCFN VBN VSS cap_cmim w=14u l=14u

* POWER-DOWN
XPUP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u   ; pulls 0.3 pF up within a few ns
XPDN VBN enb VSS VSS sg13_lv_nmos w=1u l=0.13u   ; pulls 0.3 pF down within a few ns

.ends sanderling_mirror
