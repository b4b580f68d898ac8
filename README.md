# Sanderling-clock

Sanderling-clock is an 800 MHz clock for the sampling and beamforming domain of a wearable ultrasound chip in IHP SG13G2. A five-stage current-starved ring sets the frequency, a 6-bit binary-weighted current DAC fed by a 20 uA reference sets the starving current, and at every wake-up a binary search trims the ring to within 3% of 800 MHz against a 50 MHz reference. The reference can be switched off once DONE rises, and the code then stays frozen. With the TRACK pin high, a drift tracker then keeps the code updated without the reference, against a reference oscillator of about 1 MHz copied from IREF, so that the clock stays within 776 to 824 MHz over the whole supply and temperature range.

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

The logic counts the divided ring clock over 16 reference cycles for each bit from the most significant down, against a target of 128 counts, and clears the bit when the ring is fast. The DAC steers every switched unit between the output and a dump node while EN is high, so a bit change does not disturb the units' shared gate line, and a PMOS diode like the mirror's input holds the dump node near the output node's voltage.

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of commit 7390dec with an empty HOME, in which `signoff run` simulates all five drawn blocks (DAC, mirror, ring, buffer and reference oscillator) from their reduced extractions, and the search's divider, the counter and the logic from the kit's cell netlists and the RTL. It ended SIGNOFF PASS for the clock and for each block's own configuration, with 5 of 5 faults of the clock and 2 of 2 of the DAC caught, and doc/datasheet.md is filled from it. Corners: tt (1.20 V, 27 C); slow (ss, 1.08 V, -20 C, resistors and capacitors worst); fast (ff, 1.32 V, 85 C, best). The model rows compare the Python model, built from block runs at the same corner, with the calibrate bench's own transistor run. The margin is the distance to the nearest limit at the worst corner. doc/datasheet.md gives the same figures with min, typical and max.

| Row | Limit | tt | slow | fast | Margin | Run |
|---|---|---|---|---|---|---|
| Calibrated frequency (clock_tt, clock) | 776 to 824 MHz | 794.2 (code 14) | 800.2 (code 35) | 797.5 (code 13) | 18.2 MHz | calibrate, whole circuit |
| Done after reset release (calibration_time) | at most 3 us | 2.194 | 2.195 | 2.194 | 0.81 us | calibrate |
| Rising edges of DONE (done_once) | exactly 1 | 1 | 1 | 1 | | calibrate |
| Code changes after DONE (code_frozen) | 0 | 0 | 0 | 0 | | calibrate |
| Output duty cycle (duty_cycle) | 45 to 55% | 51.0 | 49.1 | 51.6 | 3.4 points | calibrate |
| Supply power after calibration, TRACK low (power) | at most 0.8 mW | 0.56 | | | 0.24 mW | calibrate |
| Frequency at code 32 before trim (untrimmed_frequency) | reported | 943.9 | 782.4 | 993.5 | | calibrate |
| Model's code against the transistor run's (model_code) | at most 1 code | 0 | 0 | 0 | 1 code | calibrate, model beside the whole circuit |
| Model's frequency at the transistor run's code (model_frequency) | at most 1% | 0.011 | 0.008 | 0.014 | 0.99 points | calibrate, model beside the whole circuit |
| Model's own calibrated frequency (model_clock, project row) | 776 to 824 MHz | 794.3 (code 14) | | | 18.3 MHz | model, block runs alone |
| Largest step, 10 mismatch samples (step_size) | at most 16 MHz | 9.61 to 10.98 | | | 5.0 MHz | steps, DAC to buffer |
| Smallest step, 10 mismatch samples (step_inversion) | at least 0 | 4.68 to 6.60 | | | 4.68 MHz | steps |
| Smallest step (monotonic) | at least 0 | 6.67 | 4.78 | 8.68 | 4.78 MHz | steps |
| Largest step, no mismatch (step_size_corners, project row) | at most 16 MHz | 9.70 | 7.56 | 11.31 | 4.7 MHz | steps |
| Supply span 1.14 to 1.26 V (supply_span) | at most 15% | | 5.35 (code 26) | 4.31 (code 9) | 9.6 points | supply, trim search |
| Temperature drift (temperature_drift) | at most 10% | 1.93 (code 14) | | | 8.1 points | temperature, trim search |
| Start-up at code 0 (startup) | at most 200 ns | 35.2 | 29.5 | 43.7 | 156 ns | startup |
| First counting window against settled (first_trial_settling, project row) | within 1 MHz | 0.05 | | | 0.95 MHz | settle |
| Period jitter estimate (period_jitter, stretch) | at most 3 ps | 1.62 | 1.56 | 1.63 | 1.37 ps | jitter, one drawn stage on the extracted bias |
| Logic bench failures (logic_bench) | 0 | 0 of 93 search and 19 tracker cases | | | | logic, Verilator |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | | reset, Icarus |
| Worst slack, slow Liberty, 5% derate (flow_slack_slow) | at least 0 | 0.045 ns (setup) | | | | flow, routed |
| Worst slack, fast Liberty, 5% derate (flow_slack_fast) | at least 0 | 0.111 ns (hold) | | | | flow, routed |
| Routing violations (flow_violations) | 0 | 0 | | | | flow, routed |
| DAC smallest current step, 20 samples (dac_monotonic) | above 0.001 uA | 0.41 to 0.66 | met | met | | dac, DAC configuration |
| Ring at the code-32 current (ring_code32_bracket) | 680.3 to 1061.1 MHz | 923.7 | 754.9 | 971.8 | 74.6 MHz | ring, ring configuration |
| Mirror's code-32 starving current (mirror_code32_current, project row) | 110.8 to 144.5 uA | 113.8 | 119.6 | 112.4 | 1.6 uA | mirror alone, mirror configuration |
| Buffer's duty cycle from a 50% tap (buffer_duty_cycle, project row) | 48.5 to 51.5% | 50.06 | 49.61 | 49.98 | 1.1 points | buffer alone, buffer configuration |
| Oscillator's frequency (rcosc_frequency, project row) | 460 to 1250 kHz | 899.8 | 763.1 | 1075.8 | 174 kHz | oscillator alone, oscillator configuration |
| Ring area (ring_area) | reported | 278 um2 | | | | LVS of the drawn ring |
| DAC area (dac_area) | reported | 7378 um2 | | | | LVS of the drawn DAC |
| Mirror, buffer and oscillator areas (mirror_area, buffer_area, rcosc_area, project rows) | reported | 2172, 441 and 14306 um2 | | | | LVS of each drawn block |
| Oscillator's departure over 1.08 to 1.32 V and -20 to 85 C (rcosc_drift, project row) | at most 1% | 0.20 | 0.27 | 0.21 | 0.73 points | rcosc, the oscillator alone |
| Oscillator's departure, 10 mismatch samples (rcosc_drift_mismatch, project row) | at most 1% | 0.12 to 0.30 | | | 0.70 points | rcosc, the oscillator alone |
| Clock's departure from its trim, code frozen (frozen_envelope, project row) | reported | 5.69 | 8.38 | 5.25 | | envelope, block runs |
| Clock's departure from its trim, tracked (tracked_envelope, project row) | at most 2% | 0.40 | 0.67 | 0.84 | 1.16 points | envelope, block runs |
| Tracked clock's distance from 800 MHz (tracked_clock, project row) | at most 3% | 0.76 | 0.67 | 1.36 | 1.64 points | envelope, block runs |
| Model's tracked code against the block runs' (model_track_code, project row) | at most 1 code | 1 | 1 | 0 | 0 | envelope, model beside the block runs |
| Supply power with TRACK high (track_power, project row) | at most 0.8 mW | 0.73 | | | 0.07 mW | track_power, one transient, the oscillator's own run and the flow's report |

The analog macro, the sum of the five drawn blocks, is 24,574 um2, beside the logic's routed core of 21,167 um2 (the flow bench's core_area_um2 in the same run). The counter and the search's divider, kit flops outside the flow's logic, are in neither figure.

The calibrated codes are 14 at tt, 35 at slow and 13 at fast, the codes of the run with only the ring and the DAC drawn, so two corners land on even codes with no code change after DONE. Every locked row is judged with TRACK low. Drawing the mirror, the buffer and the oscillator moved the calibrated frequency by 0.6 MHz at tt and 1.1 MHz at slow, the duty cycle by up to 0.3 points, the power from 0.57 to 0.56 mW and the mismatch steps by at most 0.03 MHz (against the CI run of d3f8988). On the calibrate bench at tt the reduced extractions of the three blocks gave the same frequency as the whole extractions within 0.002 MHz, the same duty cycle within 0.0001 points and the same power within 1 nW (`signoff sim signoff/sanderling.toml calibrate --corner tt` on the drawings of commit e4675a4, once with each kind of extraction). The model lands on the same codes, and its frequency at those codes is within 0.02% of the transistor run's. The planted faults are caught: dac_bits_crossed by dac_monotonic, dac_layout_gate_drop by LVS, reversed_code_order by tests/test_cal_cosim.py, mirror_diode_double_width (a mirror fault, drawn and extracted with it) by model_clock, whose model then predicts 709 MHz at code 63, done_with_last_write (the logic fault) by logic_bench, track_direction_reversed (the tracker's fault) by logic_bench with 68 failures, and rcosc_threshold_one_resistor (the oscillator's threshold resistor as one rppd, drawn and extracted with it) by rcosc_drift at every corner (1.13 to 1.21%). Our own rule script finds no LU.b or wide-metal violation in any drawn block (largest tie distance 4.6 um in the DAC, 2.7 um in the ring, 2.6 um in the mirror, 4.7 um in the buffer and 5.3 um in the oscillator). The jitter estimate at tt is 0.90 ps of white noise and 1.35 ps of slow bias noise. The steps bench reads every code from its own run, which puts its frequencies 0.1 to 0.2% low and leaves its steps within 0.2 MHz of a settled reading (doc/simulator_settings.rst). doc/frequency_vs_code.png plots those frequencies from the same CI run (`make plots`).

At the five crossings of doc/crossings.rst (`make crossings`, outside CI, before the mirror, buffer and oscillator were drawn) the calibrate bench lands between 797.8 and 805.0 MHz with the model within one code and 0.012%, and the startup and steps rows are met as well. `make model` (doc/model.rst, at commit 7390dec with all five blocks drawn) puts the model's table error against the chain at all 64 codes at 0.101, 0.130 and 0.093% at tt, slow and fast, and over 10,000 reference phases every search ends within one code of the model's.

The tracker's benches were run at the same five crossings (`make crossings-tracker`, doc/crossings_tracker.rst, with the circuits and benches of commit bb929df). Both set their own supply and temperature, so the supply and temperature crossings repeat the slow and fast corners. With the passives against the transistors the oscillator drifts 0.39% (ss, bcs) and 0.48% (ff, wcs), the tracked departure is 0.97 and 0.78%, the tracked clock lies within 1.24% of 800 MHz, and the model's tracked code is within one code. At ff with the worst passives the oscillator is slow (N0 of 989) while the ring's steps are those of fast transistors, and the steps need H = 8, the logic's own H then, with no count to spare. H now follows N0, and gives 9 at that N0.

![Frequency against code](doc/frequency_vs_code.png)

## Use

Two commands cover normal use:

- `make sim` installs the system and Python packages (`make setup`, which then imports each Python package and stops with its name if one is missing), builds the Verilated logic, draws and extracts the core, and runs the calibrate bench at tt. The calibrate run is one single-threaded transient of the whole circuit followed by the model's block runs, which took 27.8 minutes at tt in the CI run of 7390dec (the wall time of its run folder), after a few minutes of set-up, build and extraction, and it prints nothing until it ends. It then prints the calibrated frequency (freq_mhz), the final code, the done time (done_us) and the model's agreement with that run (model_code_error, model_freq_error_pct), and the row verdicts.
- `make test` runs what CI runs: it runs `make setup`, builds the logic, draws the five analog blocks, measures LU.b and the wide-metal spacing on every layout with our own script, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

Other targets:

- `make sizing` reruns the robust sizing (sweeps, fits and solver) and rewrites sizing/result.txt (about 23 minutes on two cores).
- `make dac` types out the DAC's netlist from sizing/result.txt.
- `make layout` draws the five analog blocks into build/layout/, `make extract` adds their reduced extractions and the jitter bench's drawn stage (below), and `make layout-images` redraws their pictures in doc/.
- `make crossings` runs the calibrate, startup and steps benches at the crossing corners outside CI and writes doc/crossings.rst.
- `make model` runs the model bench at tt, slow and fast with the analog chain at all 64 codes beside it, and writes doc/model.rst (the model's code, error and jitter, every step at every corner, the table error and a 10,000-run sweep of the reference phase) and doc/model_vs_code.png. It takes about 13 minutes on three cores.
- `make tracking` runs, outside CI, the counter check and then the whole circuit at tt with the tracker in d_cosim: a calibration with TRACK high, then a supply ramp from 1.20 to 1.08 V, until the tracker has come to rest, and writes doc/tracking.rst and doc/tracking.png. The counter's twelve flops are XSPICE flops with the kit flop's pin loads and delay (bench/counter_stand_in.spice). The counter check first counts one gated clock with the kit flops and then with these, and stops if the two counts differ. The deck simulates 26.2 us and writes its waveforms at 3 us and then at every microsecond. At commit 34a1e93 the counter check took about 26 minutes and the tracking run 4.3 hours, each on one core of a machine running other simulations. With the kit flops as transistors the run would need about 9 CPU hours, an estimate from its first 300 ns.
- `make envelope-mismatch` runs, outside CI, the envelope bench with 10 fixed-seed mismatch draws of the chain and the oscillator and the nominal run at each of tt, slow and fast (33 runs of 4 to 5 CPU minutes), and writes doc/envelope_mismatch.rst with every draw, the worst tracked departure and tracked clock, and every draw that failed or missed.
- `make plots` redraws the trim curve and the calibration transient from the last signoff run, and `make datasheet RUN="..."` fills doc/datasheet.md from doc/datasheet.in.md with the figures of the last signoff run and the last `make model`.

The project needs these tools:

- `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in signoff/pending.
- ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, Icarus Verilog, KLayout, Magic and Netgen, Yosys and OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 PDK under PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, which `make setup` installs.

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
| TRACK | input | low: the code stays frozen after DONE, as the specification asks. High: the tracker keeps the code updated after DONE without REFCLK |

## Design

| Block | File | Sizes |
|---|---|---|
| DAC | circuit/sanderling_dac.spice, typed out by circuit/gen_dac.py | 30 reference and 56 base units as kit m-devices, 63 switched units of one 0.5u/4u NMOS each (0.667 uA), steering switches, enable on the common output and dump nodes, a 2.5u/0.3u PMOS dump load |
| mirror | circuit/sanderling_mirror.spice | wide-swing cascoded PMOS diode (6.70u/0.3u), cascoded PMOS copy (11.05u, two fingers) into a cascoded NMOS diode (4.05u), rppd cascode bias, 0.3 pF cap_cmim filters, ratio 1.93 |
| ring | circuit/sanderling_ring.spice | five stages of a 2.01u/4.02u switching pair at 0.13u between 4.05u/12.15u starvers at 0.3u (two fingers), PMOS hold on EN, buffer-input dummies on every node |
| buffer | circuit/sanderling_buffer.spice | input inverter, NOR with EN, pin driver (4u/8u) and divider driver |
| analog chain | circuit/sanderling_chain.spice | DAC, mirror, ring and buffer, the one instance that every bench and the top level use |
| reference oscillator | circuit/sanderling_rcosc.spice | two 1.42 pF cap_cmim ramps discharged in turn by a 1.33 uA charging copy until they fall 20 uA times 24.4 kohm (27 rppd segments of 1.5 um, which null the temperature coefficient) below VDD, two comparators on 2.67 uA tails, a NOR latch and a kit buffer. The charging copy (2u/20u), the threshold copy (fifteen such units) and the tails sit on a local gate line fed from two DAC reference units through a PMOS mirror, so their ratio holds under mismatch |
| counter | circuit/sanderling_counter.spice | a divider flop and eleven ripple flops (sg13g2_dfrbp_1) behind the kit's clock gate (sg13g2_lgcp_1), read through a bridge while the gate is closed |
| logic | rtl/sanderling_cal.sv, rtl/sanderling_track.sv, rtl/sanderling_logic.sv, rtl/sanderling_logic_cosim.sv, circuit/sanderling_logic.spice | binary search in the divided-clock domain, DONE one divided cycle after the last code write; tracker in the RCCLK domain; one d_cosim instance with kit buffers at every crossing |
| top level | circuit/sanderling_clock.spice | the chain, the kit's sg13g2_dfrbp_1 divider reset by EN AND NOT DONE, the logic, the oscillator, the counter's clock gate and the counter |
| model | sanderling/model.py, sanderling/blocks.py | f(code) from the ring's f(I) at nine codes, interpolated in current, applied to DAC bit currents from a DC run; the search on the unrounded count at 128.5 with the jitter estimate added to each count |
| logic bench | bench/cal_tb.sv, bench/track_tb.sv, sanderling/logic.py | Verilator testbenches whose ring follows laws made with the model, and whose expected codes come from the model's search and the model's tracker rule |
| reset test | bench/cal_reset_tb.sv, sanderling/reset.py | Icarus run that counts unknown outputs from a reset held low at time 0 to DONE and through tracking |
| logic flow | flow/, sanderling/flow.py | the stock OpenROAD flow at a 1.7 ns divided-clock period and a 500 ns RCCLK period, timed after routing at the slow and fast Liberty with a 5% derate, and the tracker's power report at a 1 MHz RCCLK |

The sizing follows OPERA (Optimization with Ellipsoidal Uncertainty for Robust Analog IC Design, sections 3 and 4, with the ring-oscillator example of section 5.1). It fits monomials of ring frequency and supply current to ngspice sweeps of the ring, refitted locally around each pass's solution, takes threshold, length and width from the kit's global statistics as a confidence ellipsoid at 99.7%, with oxide thickness and junction capacitance as coefficient perturbations, adds the fit's worst error to both edges, and solves the robust program in log space with scipy. Its ring runs simulate the ring as drawn (sizing/drawn.py): every device without the kit's pre-layout estimate, the starvers split into the fingers that the extractor writes, and each node loaded with the wiring of the drawn ring. `make sizing` reports it feasible: code 0 at most 788.6 MHz at the fastest point, code 63 at least 826.6 MHz at the slowest, landing steps 4.6 to 9.4 MHz (sizing/result.txt). The ring, mirror and DAC sizes cite that file. The ring follows the starving current to the 0.72 power at tt and spreads 1.28 times at the code-32 current from ss, 1.08 V, -20 C to ff, 1.32 V, 85 C. An exponent near 1 was not reached at 800 MHz (doc/design_notes.rst).

### Drawn blocks

Every analog block is drawn with the kit's PCells by a short klayout.db script under layout/, one file a block on the shared part in layout/common.py (the kit's cells, rows of devices, the netlist reader and the routing), and its GDS is never committed. Each block has a configuration of kind analog with zero DRC errors in the kit's deck, an LVS match and one row on that block alone, and our own LU.b and wide-metal script (`make rules`) runs on every drawn block. The counter and the search's divider are kit flops and stay schematic, to be placed with the logic.

| Block | Script | Matching as drawn | Size (um) | Configuration, row |
|---|---|---|---|---|
| DAC | layout/dac.py | the units in one common-centroid array, the reference units at its centre, a ring of dummy units | 72.17 x 102.22 | signoff/sanderling_dac.toml, dac_monotonic |
| ring | layout/ring.py | the five stages in one cell, interleaved so that every node has the same wiring | 20.42 x 13.59 | signoff/sanderling_ring.toml, ring_code32_bracket |
| mirror | layout/mirror.py | the PMOS diode and its copy interdigitated with dummies at both ends, the NMOS diode on the top edge, each long rppd one serpentine, each cap_cmim filter beside its line | 36.03 x 60.28 | signoff/sanderling_mirror.toml, mirror_code32_current |
| buffer | layout/buffer.py | the input pair from the ring's own dummy-load cell, the pin driver's fingers on both sides of CLKOUT | 14.46 x 30.50 | signoff/sanderling_buffer.toml, buffer_duty_cycle |
| reference oscillator | layout/rcosc.py | the two ramps mirror images about one Metal3 spine, the copy units in six rows of four with each net's units in pairs mirrored through the array's centre and a dummy at each row end, the 27 rppd segments in one row with a dummy at each end | 127.34 x 112.34 | signoff/sanderling_rcosc.toml, rcosc_frequency |

The plan puts the oscillator's copies in one row. Twenty-four units of 20 um length made a block 296 um wide, so they are folded into six rows about the array's centre, which also cancels a gradient across the rows (doc/design_notes.rst).

Every extraction is reduced before the models configuration simulates it, by layout/reduce.py, with every wiring capacitor kept, and the tool matches each reduced netlist against its schematic. In the DAC the drawn reference and base units are merged back into the schematic's two m-devices and the tied-off dummies are dropped, which keeps about 100 transistors out of every transient. The fingers that the extractor splits are merged back into one device each: 20 in the ring's starvers, 8 in the mirror and 4 in the buffer, and the mirror's 8 tied-off dummies are dropped. The oscillator's 38 copy units are merged back into the schematic's five m-devices and its 12 dummy units dropped. A merge of identical devices in parallel is exact in every run without mismatch. On the rcosc bench at tt the reduced oscillator ran 899.85 kHz and drifted 0.2047%, against 899.84 kHz and 0.2044% for the whole extraction, in 46.9 against 73.0 CPU seconds (`signoff sim signoff/sanderling.toml rcosc --corner tt --samples 0`, both at commit e4675a4). Merged units share one mismatch draw in the kit's models, as the schematic's m-devices do, so the mismatch rows judge the copies as the schematic has them, one draw a group, and not one draw a drawn unit, which would average the copies' errors.

The jitter bench's stage is the drawn ring's third stage, cut from the reduced extraction by layout/stage.py with the wiring on its output and inner nodes, and with the drawn diffusions in place of the kit's pre-layout estimate.

![DAC layout](doc/layout_dac.png) ![Ring layout](doc/layout_ring.png) ![Mirror layout](doc/layout_mirror.png) ![Buffer layout](doc/layout_buffer.png) ![Oscillator layout](doc/layout_rcosc.png)

The pictures come from the drawn GDS by doc/layout_image.py (`make layout-images`), with the device, wiring and MIM layers up to Metal3 shown.

### Model

The model takes its tables from block runs at the corner under test. A DC run of the DAC into the mirror's input gives the output current at code 0 and with each bit alone, and the bit currents add. The analog chain with the divider running is simulated at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63, each for 20 ns from its operating point, and the ring's frequency is interpolated between these points in current (monotone cubic in log f against log I), which follows the bend of f(I) that adding bit steps in frequency would miss. The jitter bench's white and slow period jitter at the same corner sets the noise of each count. The search decides on the unrounded count at 128.5, the middle of the band in which the logic's whole count depends on the reference phase, so the model's code lies within one of every outcome of the phase.

The calibrate bench runs the whole circuit once, then the model's block runs at the same corner, and prints model_code_error and model_freq_error_pct beside the transistor figures. The model bench predicts the calibration from the block runs alone, with the supply and temperature coefficients at code 32, and carries the model's circuit fault at tt. Records too long for CI come from `make model` (doc/model.rst).

The logic bench builds every case's ring law with the model's DAC and ring classes and checks the logic's final code against the model's search: exactly where every trial is more than a count from 128.5, and within one code where the step is under a count.

### Drift tracking

With TRACK low, the code stays frozen after DONE, as the specification asks, and the clock then follows the supply and temperature. Trimmed at 1.20 V and 27 C and then held, it departs from its trimmed frequency by up to 5.7% at tt, 8.4% at slow and 5.3% at fast over 1.08 to 1.32 V and -20 to 85 C (row frozen_envelope, the envelope bench's block runs of the extracted chain in the CI run of 7390dec), and it leaves 776 to 824 MHz at every corner: at 1.08 V and -20 C it runs at 757.3 MHz at tt and 733.0 MHz at slow, at 1.32 V and 85 C at 839.5 MHz at slow and 754.0 MHz at fast. Most of it is supply, because the ring follows its starving current only in part, and at the fast corner the ring slows down as the supply rises.

With TRACK high when DONE rises, the tracker holds it. RC_ON (EN AND RST_N AND DONE AND TRACK) starts the reference oscillator. Its charging current and its threshold both come from copies of IREF, so VDD drops out of its period, and its threshold resistor is made of rppd segments whose body and heads cancel each other's temperature coefficient. The counter has a divider of its own behind the kit's clock gate, so the search's divider and clock stay stopped, and nothing of the logic runs at 400 MHz. The tracker, clocked by RCCLK, lets the oscillator settle for two periods, then opens the gate for two periods and closes it for one. It reads the whole 11-bit count on the falling RCCLK edge in the middle of the closed period, and a window's count N is the difference of two readings. The first window's count is kept as N0 (about 892 at tt, 1051 at slow and 738 at fast in the same run), and no correction is made before it is learned. After that the code moves down by one when N - N0 is H or more, and up by one when it is -H or less, stopping at 0 and 63. N - N0 is taken unwrapped, one bit wider than the count, so a ring that moved by the whole frozen swing while TRACK was low still reads with its sign.

H follows N0, H = (N0 >> 7) + 2, about 0.8% of N0 plus two counts: 8 at tt, 10 at slow and 7 at fast for the nominal N0. A reading is the floor or the ceiling of the true count, so H must stay above ceil(s/2) + 1 for the largest count step s at any code the tracker reaches, or the code can limit-cycle between neighbours. The envelope bench checks that at every point it runs and stops if a step needs more.

N0 is learned once a calibration and kept until EN or RST_N falls. TRACK falling freezes the code and stops the oscillator and the counter, and TRACK rising again resumes the windows against the same N0, so the code returns to the count of the trimmed frequency whatever the supply and temperature did meanwhile. TRACK dropped in the middle of a window makes no decision. If TRACK rises for the first time long after DONE, N0 is learned then, so the clock is held where it is at that moment.

TRACK may therefore be pulsed to save the tracker's power. The oscillator's first rising edge comes about one period after RC_ON, while its local bias line settles, and the first window is decided on the eighth edge, so the shortest useful pulse is 8.5 oscillator periods. Each further window in a pulse adds three periods and at most one more step. At the slowest oscillator draw we found (730.7 kHz, sample 4 of ten mismatch draws of the drawn oscillator at slow, `signoff sim signoff/sanderling.toml rcosc --corner slow` with 10 samples, at commit e4675a4) that is 11.6 us. Pulsed tracking follows slow drift (temperature), one step a pulse. Continuous tracking follows the supply too, one step every three periods.

The envelope bench judges the steady state from block runs at every corner. It trims the chain at 1.20 V and 27 C with the model's search, takes the oscillator there for N0, and at each of the four supply and temperature ends and their four combinations runs the oscillator and the chain at the codes of the tracker's walk. The walk applies the logic's rule to the unrounded count, with N0 as either reading of the learned count, and the worse reading is kept. The model predicts the resting code from its own table, scaled to each point by the chain's frozen ratio at the trim code, and with the oscillator's frequency there.

The loop was run once through the whole circuit (the commands of `make tracking` on the circuits and decks of commit 34a1e93: the schematic with the extracted ring and DAC at tt, the logic in d_cosim, and the counter's flops as XSPICE flops that the counter check matched to the kit flops' count; doc/tracking.rst). DONE rose at 2.22 us on code 14 at 795.3 MHz. N0 was learned at 10.11 us, and the supply fell from 1.20 to 1.08 V over 0.4 us from 10.30 us. The code moved three times, to code 17, the last move read in the window from 22.67 us. At the end of the run the clock was at 796.3 MHz, +0.13% from its calibrated frequency. During the ramp the clock fell to 772.8 MHz, and 2.6 us of windows lay outside 776 to 824 MHz before the first move: the tracker moves the code by one at each window's decision, one every three oscillator periods, about 3.15 us, so a step of the supply is followed within a few windows, and the 2% row judges the steady state. The code went from 14 to 15 and 16 in the first two windows after the ramp. At code 16 the count lay within a count of N0 - 8, where a reading's floor or ceiling decides: the next window held the code and the one after moved it to 17, the code at which the envelope bench's walk at 1.08 V and 27 C rests too. That move was decided at 22.69 us, and the window decided at 25.84 us held code 17.

The power table below is the track_power bench at tt (the CI run of 7390dec, row track_power): one transient at the trimmed code, with a supply for every block, 100 ns in the state after DONE with TRACK low, then the oscillator on and the counter counting. The oscillator's first edge comes about 1 us after RC_ON, while its bias line settles, which is after the transient's window, so its TRACK-high power is that of its own run at the same corner over whole periods (the transient's window read 7.1 uW of its start-up). The tracker's Verilated logic draws no current in ngspice, so its power comes from the flow's power report at a 1 MHz RCCLK with the search's clock stopped.

| Block | TRACK low (uW) | TRACK high (uW) |
|---|---|---|
| Reference current (IREF at VDD) | 24.0 | 24.0 |
| DAC | 39.0 | 39.0 |
| Mirror | 170.0 | 170.0 |
| Ring | 118.2 | 118.2 |
| Buffer and 50 fF load | 184.8 | 183.3 |
| Search divider, stopped | 15.6 | 15.5 |
| Counter and its clock gate | 11.5 | 113.0 |
| Reference oscillator | 0.0 | 37.1 |
| Logic's kit buffers | 0.0 | 0.0 |
| Tracker logic, the flow's power report at a 1 MHz RCCLK | | 26.0 |
| Total | 563 | 726 |

The counter draws its most while the gate is open, and the window reads that whole state, so the TRACK-high figure is an upper bound. In the chip the gate is open for two of every three oscillator periods.

With one shortest pulse (11.6 us) every millisecond, the average supply power is 0.565 mW, 1.9 uW above the TRACK-low state. This figure is computed from the two measured states of the table above and the pulse's duty (track_power bench, figure pulsed_power_mw), not simulated over a millisecond.

### Reference oscillator under mismatch

The oscillator's period follows the ratio of its threshold copy to its charging copy. On the DAC's gate line, in weak inversion, a copy's current error from a threshold draw goes with gm/Id, which falls by about a quarter from -20 to 85 C, so a mismatch draw that moves the period also makes it drift with temperature. Both copies are therefore 2u/20u units on a local gate line, near gm/Id of 7 per volt, with 40 um2 in the charging copy and fifteen units in the threshold copy. The line itself is fed from two DAC reference units through a 4 um PMOS mirror into a diode of four units, and its own error moves both copies alike. The row rcosc_drift_mismatch judges the drift over 10 fixed-seed mismatch draws at tt in CI (0.12 to 0.30% in the run behind the table of results, on the drawn oscillator's reduced extraction). In design runs of the same bench with 10 draws at slow and fast the schematic oscillator drifted 0.22 to 0.55% at slow and 0.20 to 0.54% at fast (`signoff sim signoff/sanderling.toml rcosc --corner slow,fast --samples 10`, at commit d3f8988), and the drawn one 0.17 to 0.36% at slow (`signoff sim signoff/sanderling.toml rcosc --corner slow`, at commit e4675a4) and 0.16 to 0.30% at fast (`signoff sim signoff/sanderling.toml rcosc --corner fast`, at commit 7390dec). About one oscillator run in fifty stops with a collapsed time step as the latch flips, so the bench repeats such a run with a lower step ceiling and prints repeated_runs (doc/design_notes.rst).

The envelope bench with 10 mismatch draws of the chain and the oscillator at each of tt, slow and fast runs outside CI (`make envelope-mismatch`, doc/envelope_mismatch.rst). In the run at commit d3f8988, with only the ring and the DAC drawn, every one of the 30 draws met both rows: the tracked departure was at most 1.23% (fast, draw 2) and the tracked clock within 1.78% of 800 MHz (fast, draw 5), and no step needed more than H = 7, against the logic's 7 to 10 at those N0. The frozen departure reached 8.49% (slow, draw 1).

## Open items

Every row of the specification, every project row of the tracker, rcosc_drift_mismatch included, and every drawn block's own row has its bench and is met at every corner that it names, on the extractions of all five drawn blocks. signoff/pending holds one key, ci_cpu: the run of `.ci/run` behind the table of results took 193.4 CPU minutes with nothing else running, and a second run of the same design 190.1, over the plan's 180 (Cost, below). What the project leaves out:

- The crossing runs (doc/crossings.rst, doc/crossings_tracker.rst), the envelope record with mismatch (doc/envelope_mismatch.rst) and the tracking record (doc/tracking.rst) were made before the mirror, buffer and oscillator were drawn, on the extracted ring and DAC only, and were not repeated on the five extractions.
- The mirror's own row is judged without mismatch. With 10 mismatch draws of the drawn mirror at tt the code-32 current spread from 110.70 to 117.07 uA, and one draw lies 0.10 uA under the row's 110.8 uA floor (`signoff sim signoff/sanderling_mirror.toml mirror --corner tt --samples 10`, at commit 8ba3f28), so it stands in signoff/pending as mirror_mismatch. The step rows of the whole chain with mismatch (step_size, step_inversion) are met. The buffer's duty cycle over the same ten draws stays within 49.49 to 50.76%.
- The counter and the search's divider are kit flops and are not drawn. They are simulated from the kit's schematics, to be placed with the logic.
- The oscillator's mismatch rows judge its copies merged back into the schematic's m-devices, one draw a group (Drawn blocks, above). The drawn units' own draws were run only on the whole extraction at tt before the redraw into six rows.
- The calibrate bench leaves the counter's twelve flops out and holds the count inputs at zero in their place. With TRACK low they are held cleared behind a closed clock gate, which the bench keeps, and the idle flops as transistors would about triple its CPU time (doc/design_notes.rst). The track_power bench simulates them.
- The tracking loop was run through the whole circuit once, at tt, with a falling supply, and read as the record says. That run (commit 34a1e93) predates the kept N0, the 11-bit count, H from N0 and the resized oscillator, and was not repeated: with XSPICE flops it took 4.3 hours. The new behaviour is covered by the logic bench's cases and the envelope bench's block runs, and the counter check was run again on the twelve-flop counter by hand (397 and 795 counts from both counters, bench/counter_check.sp). It was not run at slow or fast, at other temperatures, with mismatch or with a rising supply; those come from the envelope bench's block runs and the logic bench. Its counter's flops are XSPICE flops, which the counter check matches to the kit flops at two readings of one gated clock (141 and 27, at tt). The deck stops and resumes at each checkpoint, and no run without the stops was made to compare.
- The oscillator's drift with mismatch is judged in CI at tt only. The ten draws at slow and fast are design runs, and the envelope bench with mismatch is a record outside CI (doc/envelope_mismatch.rst).
- Pulsed tracking is checked by the logic bench, whose oscillator starts one period after RC_ON as the oscillator bench's start figure shows (0.85 to 1.03 periods). No whole-circuit transient runs a pulse, and the pulsed average power is computed from the two measured states.
- The model's tracked code is within one code of the block runs' at every corner, the limit itself, because the chain's frozen ratio changes with the code by 0.35 to 0.56% over the codes of a walk, and the model scales its table by the ratio at the trim code.
- The jitter estimate is a .noise run of one drawn stage held at its trip point, not a transient noise run of the drawn ring.
- The model's supply and temperature figures are linear coefficients taken at code 32 with one step of 60 mV and 25 C from the corner. They are printed by the model bench and doc/model.rst, but the supply_span and temperature_drift rows come from the trim benches on transistors. At slow the linear figure (8.4%) lies well above the bench's 1.14 to 1.26 V span (5.4%), because the ring is more sensitive to supply near 1.08 V.
- The steps bench reads each code statically, so the mirror's settling tail after a carry (about 40 ns to 0.05 MHz) is covered only by the calibrate bench's landing and the code-32 settle bench.

## Cost

CPU time of each bench in the run of `.ci/run` on a clean clone of commit 7390dec with an empty HOME, on eight cores with nothing else running (wall time of each run folder, one thread a run, with at most 4 runs at a time), beside the same figure in the run of d3f8988, before the mirror, buffer and oscillator were drawn, which shared the machine with the envelope record and design runs at a load of 8 to 10 on its eight threads.

| Bench | Simulated | Runs | CPU minutes | At d3f8988 |
|---|---|---|---|---|
| calibrate (whole circuit, then the model's block runs) | 2.32 us, then 9 chain points of 20 ns, a DC run and a .noise run | 3 | 83.9 (24.7 to 31.4 a run) | 81.5 |
| steps (DAC to buffer, one run per code) | 64 times 8 ns | 13 (three corners, ten mismatch samples) | 42.1 (2.8 to 3.5 a run) | 43.5 |
| startup | 0.24 us | 3 | 3.3 | 3.8 |
| settle | 0.62 us | 1 | 3.9 | 4.1 |
| supply and temperature (trim searches, a run per point) | 9 times 40 ns | 3 | 6.0 | 6.8 |
| model (block runs alone, tt) | 11 chain points of 20 ns, a DC run and a .noise run | 1 | 1.5 | 1.6 |
| jitter (.noise) | | 3 | 0.2 | 0.2 |
| rcosc (the oscillator alone, nine points) | 9 times 6 us, 1 ns step ceiling | 13 (three corners, ten mismatch samples) | 11.4 (0.8 to 1.0 a run; the bench's own cpu_s adds up to 11.1) | 9.9 |
| envelope (the model's block runs, the trim, nine oscillator points and the chain at the walk's codes) | 27 to 39 chain points of 20 ns and 9 oscillator runs a corner | 3 | 14.8 (4.5 to 5.2 a run; cpu_s adds up to 14.8) | 15.1 |
| track_power (trim, one transient by block, the flow again for the logic's power) | 6 chain points of 20 ns, then 0.3 us | 1 | 10.7 | 11.5 |
| logic (Verilator build and run of both testbenches), reset (Icarus), flow (OpenROAD) | | 1 each | 0.3, under 0.1, 2.5 | 0.4, under 0.1, 2.7 |
| faults, the five block configurations, Python tests, logic build, layout, extraction, DRC and LVS | | | 12.7, the rest of the run | the rest of the run |

The whole `.ci/run` took 53.5 minutes of wall time and 193.4 CPU minutes (191.9 user and 1.6 system; exit 0; SIGNOFF PASS for the clock and all five block configurations), 13.4 minutes over the plan's 180. On two cores that would take about 97 minutes of wall time, within CI's limit of 120. Against the run of d3f8988 the calibrate runs took 3% more and the oscillator runs 15% more, and most other benches less, so these two runs cannot separate the extractions' cost from that host's load. The reduced extractions keep most of the drawn devices out: on the rcosc bench at tt the reduced oscillator took 46.9 CPU seconds against 73.0 for its whole extraction, with the same figures (Drawn blocks, above), and the calibrate run at tt took 27.6 CPU minutes with the reduced extractions and 30.6 with the whole ones, the latter partly beside another CI run, so that comparison is rough. A second run, on a clean clone of f1267f6, which changed only documentation and the datasheet's generator, took 190.1 CPU minutes (188.5 user and 1.6 system) and 53.1 minutes of wall time, again with SIGNOFF PASS for all six configurations. ci_cpu stays on the pending list: the run of d3f8988 took 184.4 CPU minutes on a loaded host and two earlier runs, of commits lost with their machine before they landed, 233.1 and 245.4.

The tracker adds to every calibrate run: the oscillator (27 rppd segments and 32 transistors of its own, three kit cells), the counter's clock gate, clocked at the ring's rate, five more kit buffers at the logic's crossings and the tracker's inputs and outputs of the d_cosim instance. The first 300 ns of the calibrate deck at tt, run alone on a quiet machine with `rusage` at commit fc04673 and again with the first oscillator, put the oscillator's resistors at 2.1% of the bench and its transistors and capacitors at about 13%; the resized oscillator was not measured alone.

Design notes are in doc/design_notes.rst, the review of the plan in doc/design_review.rst, the settings comparison in doc/simulator_settings.rst and the crossing runs in doc/crossings.rst.
