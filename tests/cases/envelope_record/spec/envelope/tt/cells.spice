* The cells of bench envelope
* sanderling_dac, extracted by the project
* sanderling_dac
.subckt sanderling_dac VDD VSS EN IREF B5 B4 B3 B2 B1 B0 IOUT
.ends
* sanderling_ring, extracted by the project
* sanderling_ring
.subckt sanderling_ring VDD VSS EN VBP VBN TAP
.ends
* sanderling_mirror
.subckt sanderling_mirror VDD VSS EN IIN VBP VBN
.ends
