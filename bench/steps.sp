Sanderling-clock frequency at every code from 0 to 63, analog chain
.include ../circuit/sanderling_chain.spice
* Every code is a run of its own that starts from the chain's operating point
* at that code, with one ring node held low for the operating point only, so
* the ring starts at once with its bias lines already settled. Stepping the
* code in one long run would read each code while the mirror still settles
* from the last one, which took about 40 ns to come within 0.05 MHz.
.param span=8n

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}

* CODE
* The bits are held at the rails for a whole run, where a kit buffer's
* output would sit too.
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

* ANALOG CHAIN
XCHAIN vdd 0 en iref b5 b4 b3 b2 b1 b0 clkout clkdiv sanderling_chain
XDIVIDER div div_n clkdiv div_n vdd vdd 0 sg13g2_dfrbp_1
CLOAD clkout 0 50f

* RING KICK
.ic v(xchain.xring.n2)=0

.csparam span={span}
.csparam high={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clkout)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let weight = 1
  foreach bit vb0 vb1 vb2 vb3 vb4 vb5
    let level = (floor($code / weight) - 2 * floor($code / (2 * weight))) * high
    alter $bit dc = $&level
    let weight = 2 * weight
  end
  tran 10p $&span
  wrdata steps_$code v(clkout)
  destroy all
end
.endc
.end
