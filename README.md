# Sanderling-clock

Sanderling-clock is an 800 MHz clock for the sampling and beamforming domain of a wearable ultrasound chip in IHP SG13G2. A five-stage current-starved ring sets the frequency, a 6-bit binary-weighted current DAC fed by a 20 uA reference sets the starving current, and at every wake-up a binary search trims the ring to within 3% of 800 MHz against a 50 MHz reference. The reference can be switched off once DONE rises, and the code then stays frozen.

```
 IREF 20uA    +-------------+ IOUT +----------------+ VBP,VBN +--------------+ TAP +---------------+ CLKOUT (50 fF)
 ------------>| DAC 6b      |----->| mirror, PMOS   |-------->| ring, 5      |---->| buffer        |------------->
              | unit array  |      | and NMOS, casc |         | starved inv  |     | level restore |--+ CLKDIV
              +------^------+      +----------------+         +--------------+     +---------------+  |
                     | CODE5..0                                                                       v
              +------+--------------------------------------------------------------+   DIV   +-----------+
 REFCLK ----->| calibration logic (SystemVerilog, d_cosim in ngspice)                |<--------| sg13g2    |
 RST_N, EN -->| kit cells at every crossing to and from the analog side              |-------->| dfrbp /2  |
              +----------------------------------------------------------------------+  DONE   +-----------+
```

The logic counts the divided ring clock over 16 reference cycles for each bit from the most significant down, against a target of 128 counts, and clears the bit when the ring is fast. The DAC steers every switched unit between the output and a dump node while EN is high, so a bit change does not disturb the units' shared gate line.

## Results

Every figure below comes from the schematic, simulated in ngspice by `signoff run signoff/sanderling.toml` (typical corner tt: 1.20 V, 27 C; slow: ss, 1.08 V, -20 C, resistors and capacitors worst; fast: ff, 1.32 V, 85 C, best). No layout exists yet, so no figure comes from an extracted core, and no model exists yet.

RESULTS_TABLE

## Use

Two commands cover normal use:

- `make sim` builds the Verilated logic and runs the calibrate bench at tt. It prints the calibrated frequency (freq_mhz), the final code and the done time (done_us).
- `make test` runs what CI runs: it builds the logic from source, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

`make sizing` reruns the robust sizing (sweeps, fits and solver) and rewrites sizing/result.txt. `make dac` types out the DAC's unit array.

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in signoff/pending.
- ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, and the IHP SG13G2 PDK under PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest, which .ci/run installs.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, held between 1.08 and 1.32 V |
| IREF | input | 20 uA sunk by the chip, present whenever VDD is |
| REFCLK | input | 50 MHz, needed only until DONE |
| RST_N | input | low resets the logic, and a rising edge starts a calibration |
| EN | input | low powers the DAC output, mirrors and ring down and resets the logic |
| CLKOUT | output | 800 MHz into 50 fF |
| CODE5..CODE0 | output | trim code, frozen after DONE |
| DONE | output | rises once per calibration |

## Design

| Block | File | First cut |
|---|---|---|
| DAC | circuit/sanderling_dac.spice, typed out by circuit/gen_dac.py | 32 reference units, 24 base units and 63 switched units of one 2u/2u NMOS each (0.625 uA), steering switches, enable on the common output and dump nodes |
| mirror | circuit/sanderling_mirror.spice | wide-swing cascoded PMOS diode (24u/0.5u), cascoded PMOS copy into a cascoded NMOS diode, rppd cascode bias, 0.9 pF cap_cmim filters |
| ring | circuit/sanderling_ring.spice | five stages of a 0.8u/1.6u switching pair between 4u/12u starvers at 0.5u, PMOS hold on EN, buffer-input dummies on every node |
| buffer | circuit/sanderling_buffer.spice | input inverter, NOR with EN, pin driver (4u/8u) and divider driver |
| logic | rtl/sanderling_cal.sv, rtl/sanderling_cal_cosim.sv, circuit/sanderling_cal.spice | binary search in the divided-clock domain, d_cosim with kit buffers at every crossing |
| top level | circuit/sanderling_clock.spice | the blocks, the kit's sg13g2_dfrbp_1 divider reset by EN AND NOT DONE |

The sizing follows OPERA (Optimization with Ellipsoidal Uncertainty for Robust Analog IC Design, sections 3 and 4, with the ring-oscillator example of section 5.1). It fits monomials of ring frequency and supply current to ngspice sweeps of the ring, takes threshold, length and width from the kit's global statistics as a confidence ellipsoid at 99.7%, with oxide thickness and junction capacitance as coefficient perturbations, and solves the robust program in log space with scipy. The program is infeasible for this ring (see below), so the circuits hold a hand first cut, chosen from ring runs with ideal bias, and the netlists say so beside each size.

## Open items

signoff/pending lists every row that is not met, with its best figure, and every part not built yet. In short:

PENDING_SUMMARY

## Cost

CPU time of one run of each bench, measured on this machine with other runs beside it, and CI's wall time:

COST_TABLE

Design notes are in doc/design_notes.rst and the review of the plan in doc/design_review.rst.
