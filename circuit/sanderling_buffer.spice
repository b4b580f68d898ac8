.subckt sanderling_buffer VDD VSS EN IN CLKOUT CLKDIV

* INPUT STAGE
* The ring loads every one of its nodes with a copy of this pair, so keep it
* exactly at 0.42u/0.84u or the tap would see a different load.
XMN1 out_n IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u   ; light load on the ring tap
XMP1 out_n IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u   ; 2:1 puts the trip point near mid-supply

* ENABLE GATE
XMN2 en_n EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u    ; static, minimum useful size
XMP2 en_n EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN3 clean out_n VSS VSS sg13_lv_nmos w=0.84u l=0.13u   ; NOR of out_n and en_n, so the clock rests low while EN is low
XMN4 clean en_n VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XMP3 nor_mid out_n VDD VDD sg13_lv_pmos w=3.36u l=0.13u   ; two PMOS in series, twice the width for equal edges
XMP4 clean en_n nor_mid VDD sg13_lv_pmos w=3.36u l=0.13u

* PIN DRIVER
XMN5 pre_n clean VSS VSS sg13_lv_nmos w=1.0u l=0.13u   ; taper of about four to the pin driver
XMP5 pre_n clean VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMN6 CLKOUT pre_n VSS VSS sg13_lv_nmos w=4.0u l=0.13u   ; 50 fF pin, edges near 60 ps
XMP6 CLKOUT pre_n VDD VDD sg13_lv_pmos w=8.0u l=0.13u

* DIVIDER DRIVER
XMN7 div_n clean VSS VSS sg13_lv_nmos w=0.42u l=0.13u   ; only the divider flop's clock pin
XMP7 div_n clean VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN8 CLKDIV div_n VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XMP8 CLKDIV div_n VDD VDD sg13_lv_pmos w=1.68u l=0.13u

.ends sanderling_buffer
