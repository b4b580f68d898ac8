* sanderling_rcosc, 1 MHz relaxation oscillator on copies of IREF
.subckt sanderling_rcosc VDD VSS ON IREFG RCCLK

* Each capacitor in turn is discharged from VDD until it falls 20 uA * R
* below VDD, so a half period is 15 * R * C plus one comparator delay (8.7 ns
* at tt). Every copy on IREFG conducts steadily while ON is high, and all
* switching is done at or above its drain.

* LOCAL BIAS
* The threshold and charging copies sit on a gate line of their own, so they
* can be long and wide for matching without loading the DAC's gate line. An
* error in this line's current moves both copies alike and leaves the period.
XNL lsource IREFG VSS VSS sg13_lv_nmos w=1u l=4u          ; two DAC reference units, 1.33 uA
XSL lcut ON lsource VSS sg13_lv_nmos w=0.5u l=0.13u       ; drain cut, off with ON
XPL lcut lcut VDD VDD sg13_lv_pmos w=1u l=4u             ; diode at 1.33 uA, XPC's length
XPC local lcut VDD VDD sg13_lv_pmos w=4u l=4u             ; four times the diode, 5.33 uA, long so the comparators' tails hold over supply
XND local local VSS VSS sg13_lv_nmos w=2u l=20u m=4      ; four charging-copy units, so the line settles within the first period

* THRESHOLD
XNT tdrain local VSS VSS sg13_lv_nmos w=2u l=20u m=15     ; fifteen charging copies, 20 uA, 600 um2, the copy's own length so the ratio holds over temperature
XST vth ON tdrain VSS sg13_lv_nmos w=0.15u l=2u m=15     ; drain cut, the steering switch at its current density, so both copies sit at one drain voltage

* 27 segments of 902 ohm (24.4 kohm, 0.51 V at 20 uA). Each has 1.5 um of
* body, which nulls the body's temperature coefficient against its heads'.
XR1 VDD t1 VSS rppd w=0.5u l=1.5u
XR2 t1 t2 VSS rppd w=0.5u l=1.5u
XR3 t2 t3 VSS rppd w=0.5u l=1.5u
XR4 t3 t4 VSS rppd w=0.5u l=1.5u
XR5 t4 t5 VSS rppd w=0.5u l=1.5u
XR6 t5 t6 VSS rppd w=0.5u l=1.5u
XR7 t6 t7 VSS rppd w=0.5u l=1.5u
XR8 t7 t8 VSS rppd w=0.5u l=1.5u
XR9 t8 t9 VSS rppd w=0.5u l=1.5u
XR10 t9 t10 VSS rppd w=0.5u l=1.5u
XR11 t10 t11 VSS rppd w=0.5u l=1.5u
XR12 t11 t12 VSS rppd w=0.5u l=1.5u
XR13 t12 t13 VSS rppd w=0.5u l=1.5u
XR14 t13 t14 VSS rppd w=0.5u l=1.5u
XR15 t14 t15 VSS rppd w=0.5u l=1.5u
XR16 t15 t16 VSS rppd w=0.5u l=1.5u
XR17 t16 t17 VSS rppd w=0.5u l=1.5u
XR18 t17 t18 VSS rppd w=0.5u l=1.5u
XR19 t18 t19 VSS rppd w=0.5u l=1.5u
XR20 t19 t20 VSS rppd w=0.5u l=1.5u
XR21 t20 t21 VSS rppd w=0.5u l=1.5u
XR22 t21 t22 VSS rppd w=0.5u l=1.5u
XR23 t22 t23 VSS rppd w=0.5u l=1.5u
XR24 t23 t24 VSS rppd w=0.5u l=1.5u
XR25 t24 t25 VSS rppd w=0.5u l=1.5u
XR26 t25 t26 VSS rppd w=0.5u l=1.5u
XR27 t26 vth VSS rppd w=0.5u l=1.5u

* CHARGING CURRENT
XNC cdrain local VSS VSS sg13_lv_nmos w=2u l=20u          ; 1.33 uA, 40 um2, the copy ratio drawn within about 0.5% (one sigma)
XSC common ON cdrain VSS sg13_lv_nmos w=4u l=0.13u       ; drain cut, a few mV at 1.33 uA
XNA rampa qb common VSS sg13_lv_nmos w=0.15u l=2u        ; steering, about 0.7 V of VGS, so saturated down to the threshold
XPA rampa qb VDD VDD sg13_lv_pmos w=1u l=0.13u           ; reset to VDD well inside the other half period
XNB rampb q common VSS sg13_lv_nmos w=0.15u l=2u         ; as XNA
XPB rampb q VDD VDD sg13_lv_pmos w=1u l=0.13u            ; as XPA
XCA rampa VDD cap_cmim w=30.74u l=30.74u                 ; 1.42 pF, 0.52 us a half period at tt
XCB rampb VDD cap_cmim w=30.74u l=30.74u                 ; as XCA
XPUA rampa ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u       ; holds A at VDD while ON is low, so the first half period is a whole one

* COMPARATOR A
XTA tailda local VSS VSS sg13_lv_nmos w=2u l=20u m=2     ; 2.67 uA tail, the period about 120 times the delay, off the DAC's gate line so a ramp's reset does not kick it
XSTA taila ON tailda VSS sg13_lv_nmos w=0.5u l=0.13u     ; drain cut, a few mV at 2.67 uA
XM1A da rampa taila VSS sg13_lv_nmos w=1u l=0.5u         ; weak inversion at 1.33 uA, tail about 0.25 V at 1.08 V, ss, -20 C
XM2A oa vth taila VSS sg13_lv_nmos w=1u l=0.5u           ; as XM1A
XM3A da da VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; small mirror, for a light output node
XM4A oa da VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; as XM3A
XM5A sa oa VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; XM3A's size, so it overcomes XM6A just past the balance point
XM6A sa VDD VSS VSS sg13_lv_nmos w=0.15u l=20u           ; 0.5 to 0.8 uA pull-down, on while ON is low to hold S low
XPUO oa ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u          ; keeps XM5A off while ON is low, minimum size

* COMPARATOR B
XTB taildb local VSS VSS sg13_lv_nmos w=2u l=20u m=2     ; as XTA
XSTB tailb ON taildb VSS sg13_lv_nmos w=0.5u l=0.13u     ; as XSTA
XM1B db rampb tailb VSS sg13_lv_nmos w=1u l=0.5u         ; as XM1A
XM2B ob vth tailb VSS sg13_lv_nmos w=1u l=0.5u           ; as XM2A
XM3B db db VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; as XM3A
XM4B ob db VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; as XM4A
XM5B rb ob VDD VDD sg13_lv_pmos w=0.5u l=0.5u            ; as XM5A
XM6B rb ON VSS VSS sg13_lv_nmos w=0.15u l=20u            ; as XM6A, but cut while ON is low, so XPUR can hold R high
XPUR rb ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u          ; holds R high while ON is low, minimum size

* LATCH AND OUTPUT
* A NOR latch, so both comparators tripped at once reset both capacitors and
* cannot lock it. While ON is low, R high and S low leave q low (RCCLK low, B
* at VDD) and qb high, so A always runs first.
XLA qb sa q VDD VSS sg13g2_nor2_1
XLB q rb qb VDD VSS sg13g2_nor2_1
XOUT RCCLK q VDD VSS sg13g2_buf_1

.ends sanderling_rcosc
