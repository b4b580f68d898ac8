* sanderling_chain, the analog path from the reference current to the clock pins
.subckt sanderling_chain VDD VSS EN IREF B5 B4 B3 B2 B1 B0 CLKOUT CLKDIV
XDAC VDD VSS EN IREF B5 B4 B3 B2 B1 B0 iout sanderling_dac
XMIRROR VDD VSS EN iout vbp vbn sanderling_mirror
XRING VDD VSS EN vbp vbn tap sanderling_ring
XBUFFER VDD VSS EN tap CLKOUT CLKDIV sanderling_buffer
.ends sanderling_chain
