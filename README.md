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

Every figure below comes from the run of `.ci/run` on a clean clone of commit e08701f with an empty HOME, in which `signoff run` simulates the ring and the DAC from their reduced extractions and the mirror, buffer, divider, reference oscillator, counter and logic from their schematics. It ended SIGNOFF PASS for the clock, the DAC and the ring. Corners: tt (1.20 V, 27 C); slow (ss, 1.08 V, -20 C, resistors and capacitors worst); fast (ff, 1.32 V, 85 C, best). The model rows compare the Python model, built from block runs at the same corner, with the calibrate bench's own transistor run. The margin is the distance to the nearest limit at the worst corner. doc/datasheet.md gives the same figures with min, typical and max.

| Row | Limit | tt | slow | fast | Margin | Run |
|---|---|---|---|---|---|---|
| Calibrated frequency (clock_tt, clock) | 776 to 824 MHz | 794.8 (code 14) | 801.4 (code 35) | 797.3 (code 13) | 18.8 MHz | calibrate, whole circuit |
| Done after reset release (calibration_time) | at most 3 us | 2.194 | 2.193 | 2.194 | 0.81 us | calibrate |
| Rising edges of DONE (done_once) | exactly 1 | 1 | 1 | 1 | | calibrate |
| Code changes after DONE (code_frozen) | 0 | 0 | 0 | 0 | | calibrate |
| Output duty cycle (duty_cycle) | 45 to 55% | 51.3 | 49.3 | 51.9 | 3.1 points | calibrate |
| Supply power after calibration, TRACK low (power) | at most 0.8 mW | 0.57 | | | 0.23 mW | calibrate |
| Frequency at code 32 before trim (untrimmed_frequency) | reported | 944.0 | 783.6 | 993.1 | | calibrate |
| Model's code against the transistor run's (model_code) | at most 1 code | 0 | 0 | 0 | 1 code | calibrate, model beside the whole circuit |
| Model's frequency at the transistor run's code (model_frequency) | at most 1% | 0.019 | 0.011 | 0.009 | 0.98 points | calibrate, model beside the whole circuit |
| Model's own calibrated frequency (model_clock, project row) | 776 to 824 MHz | 795.0 (code 14) | | | 19.0 MHz | model, block runs alone |
| Largest step, 10 mismatch samples (step_size) | at most 16 MHz | 9.58 to 10.97 | | | 5.0 MHz | steps, DAC to buffer |
| Smallest step, 10 mismatch samples (step_inversion) | at least 0 | 4.67 to 6.56 | | | 4.67 MHz | steps |
| Smallest step (monotonic) | at least 0 | 6.74 | 4.79 | 8.71 | 4.79 MHz | steps |
| Largest step, no mismatch (step_size_corners, project row) | at most 16 MHz | 9.63 | 7.57 | 11.36 | 4.6 MHz | steps |
| Supply span 1.14 to 1.26 V (supply_span) | at most 15% | | 5.33 (code 26) | 4.34 (code 9) | 9.7 points | supply, trim search |
| Temperature drift (temperature_drift) | at most 10% | 1.91 (code 14) | | | 8.1 points | temperature, trim search |
| Start-up at code 0 (startup) | at most 200 ns | 34.8 | 30.8 | 43.3 | 157 ns | startup |
| First counting window against settled (first_trial_settling, project row) | within 1 MHz | 0.05 | | | 0.95 MHz | settle |
| Period jitter estimate (period_jitter, stretch) | at most 3 ps | 1.62 | 1.56 | 1.63 | 1.37 ps | jitter, schematic stage on the extracted bias |
| Logic bench failures (logic_bench) | 0 | 0 of 93 search and 11 tracker cases | | | | logic, Verilator |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | | reset, Icarus |
| Worst slack, slow Liberty, 5% derate (flow_slack_slow) | at least 0 | 0.080 ns (setup) | | | | flow, routed |
| Worst slack, fast Liberty, 5% derate (flow_slack_fast) | at least 0 | 0.111 ns (hold) | | | | flow, routed |
| Routing violations (flow_violations) | 0 | 0 | | | | flow, routed |
| DAC smallest current step, 20 samples (dac_monotonic) | above 0.001 uA | 0.41 to 0.66 | met | met | | dac, DAC configuration |
| Ring at the code-32 current (ring_code32_bracket) | 680.3 to 1061.1 MHz | 923.7 | 754.9 | 971.8 | 74.6 MHz | ring, ring configuration |
| Ring area (ring_area) | reported | 278 um2 | | | | LVS of the drawn ring |
| DAC area (dac_area) | reported | 7378 um2 | | | | LVS of the drawn DAC |
| Oscillator's departure over 1.08 to 1.32 V and -20 to 85 C (rcosc_drift, project row) | at most 1% | 0.35 | 0.29 | 0.35 | 0.65 points | rcosc, the oscillator alone |
| Clock's departure from its trim, code frozen (frozen_envelope, project row) | reported | 5.65 | 8.31 | 5.27 | | envelope, block runs |
| Clock's departure from its trim, tracked (tracked_envelope, project row) | at most 2% | 1.07 | 0.73 | 1.21 | 0.79 points | envelope, block runs |
| Tracked clock's distance from 800 MHz (tracked_clock, project row) | at most 3% | 1.71 | 0.80 | 1.74 | 1.26 points | envelope, block runs |
| Model's tracked code against the block runs' (model_track_code, project row) | at most 1 code | 1 | 1 | 1 | 0 | envelope, model beside the block runs |
| Supply power with TRACK high (track_power, project row) | at most 0.8 mW | 0.72 | | | 0.08 mW | track_power, one transient and the flow's report |

The calibrated codes are 14 at tt, 35 at slow and 13 at fast, so two corners land on even codes with no code change after DONE. Every locked row is judged with TRACK low, and the figures are those of the CI run before the tracker at the table's precision, but for the power, which the counter's clock gate and the stopped oscillator raise from 0.55 to 0.57 mW. The model lands on the same codes, and its frequency at those codes is within 0.02% of the transistor run's. The planted faults are caught: dac_bits_crossed by dac_monotonic, dac_layout_gate_drop by LVS, reversed_code_order by tests/test_cal_cosim.py, mirror_diode_double_width (a mirror fault) by model_clock, whose model then predicts 710 MHz at code 63, done_with_last_write (the logic fault) by logic_bench, track_direction_reversed (the tracker's fault) by logic_bench with 37 failures, and rcosc_threshold_one_resistor (the oscillator's threshold resistor as one rppd) by rcosc_drift at tt (1.06%) and fast (1.18%). Our own rule script finds no LU.b or wide-metal violation (largest tie distance 4.6 um in the DAC, 2.7 um in the ring). The jitter estimate at tt is 0.90 ps of white noise and 1.35 ps of slow bias noise. The steps bench reads every code from its own run, which puts its frequencies 0.1 to 0.2% low and leaves its steps within 0.2 MHz of a settled reading (doc/simulator_settings.rst). doc/frequency_vs_code.png plots those frequencies from the same CI run (`make plots`).

At the five crossings of doc/crossings.rst (`make crossings`, outside CI) the calibrate bench lands between 797.8 and 805.0 MHz with the model within one code and 0.012%, and the startup and steps rows are met as well. `make model` (doc/model.rst) puts the model's table error against the chain at all 64 codes at 0.101, 0.129 and 0.091% at tt, slow and fast, and over 10,000 reference phases every search ends within one code of the model's.

The tracker's benches were run at the same five crossings this session (`make crossings-tracker`, doc/crossings_tracker.rst, with the circuits and benches of commit bb929df). Both set their own supply and temperature, so the supply and temperature crossings repeat the slow and fast corners. With the passives against the transistors the oscillator drifts 0.39% (ss, bcs) and 0.48% (ff, wcs), the tracked departure is 0.97 and 0.78%, the tracked clock lies within 1.24% of 800 MHz, and the model's tracked code is within one code. At ff with the worst passives the oscillator is slow (N0 of 989) while the ring's steps are those of fast transistors, and the steps need H = 8, the logic's own H, with no count to spare.

![Frequency against code](doc/frequency_vs_code.png)

## Use

Two commands cover normal use:

- `make sim` installs the system and Python packages (`make setup`, which then imports each Python package and stops with its name if one is missing), builds the Verilated logic, draws and extracts the core, and runs the calibrate bench at tt. It prints the calibrated frequency (freq_mhz), the final code, the done time (done_us) and the model's agreement with that run (model_code_error, model_freq_error_pct).
- `make test` runs what CI runs: it runs `make setup`, builds the logic, draws the ring and the DAC, measures LU.b and the wide-metal spacing on both layouts with our own script, runs the Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

Other targets:

- `make sizing` reruns the robust sizing (sweeps, fits and solver) and rewrites sizing/result.txt (about 23 minutes on two cores).
- `make dac` types out the DAC's netlist from sizing/result.txt.
- `make layout` draws the ring and the DAC into build/layout/, and `make extract` adds both reduced extractions (below).
- `make crossings` runs the calibrate, startup and steps benches at the crossing corners outside CI and writes doc/crossings.rst.
- `make model` runs the model bench at tt, slow and fast with the analog chain at all 64 codes beside it, and writes doc/model.rst (the model's code, error and jitter, every step at every corner, the table error and a 10,000-run sweep of the reference phase) and doc/model_vs_code.png. It takes about 13 minutes on three cores.
- `make tracking` runs, outside CI, the counter check and then the whole circuit at tt with the tracker in d_cosim: a calibration with TRACK high, then a supply ramp from 1.20 to 1.08 V, until the tracker has come to rest, and writes doc/tracking.rst and doc/tracking.png. The counter's nine flops are XSPICE flops with the kit flop's pin loads and delay (bench/counter_stand_in.spice). The counter check first counts one gated clock with the kit flops and then with these, and stops if the two counts differ. The deck simulates 26.2 us and writes its waveforms at 3 us and then at every microsecond. At commit 34a1e93 the counter check took about 26 minutes and the tracking run 4.3 hours, each on one core of a machine running other simulations. With the kit flops as transistors the run would need about 9 CPU hours, an estimate from its first 300 ns.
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
| reference oscillator | circuit/sanderling_rcosc.spice | two 1.42 pF cap_cmim ramps discharged in turn by a 1.33 uA copy of IREF until they fall 20 uA times 24.4 kohm (27 rppd segments of 1.5 um, which null the temperature coefficient) below VDD, two comparators on 2.67 uA copies, a NOR latch and a kit buffer |
| counter | circuit/sanderling_counter.spice | a divider flop and eight ripple flops (sg13g2_dfrbp_1) behind the kit's clock gate (sg13g2_lgcp_1), read through a bridge while the gate is closed |
| logic | rtl/sanderling_cal.sv, rtl/sanderling_track.sv, rtl/sanderling_logic.sv, rtl/sanderling_logic_cosim.sv, circuit/sanderling_logic.spice | binary search in the divided-clock domain, DONE one divided cycle after the last code write; tracker in the RCCLK domain; one d_cosim instance with kit buffers at every crossing |
| top level | circuit/sanderling_clock.spice | the chain, the kit's sg13g2_dfrbp_1 divider reset by EN AND NOT DONE, the logic, the oscillator, the counter's clock gate and the counter |
| model | sanderling/model.py, sanderling/blocks.py | f(code) from the ring's f(I) at nine codes, interpolated in current, applied to DAC bit currents from a DC run; the search on the unrounded count at 128.5 with the jitter estimate added to each count |
| logic bench | bench/cal_tb.sv, bench/track_tb.sv, sanderling/logic.py | Verilator testbenches whose ring follows laws made with the model, and whose expected codes come from the model's search and the model's tracker rule |
| reset test | bench/cal_reset_tb.sv, sanderling/reset.py | Icarus run that counts unknown outputs from a reset held low at time 0 to DONE and through tracking |
| logic flow | flow/, sanderling/flow.py | the stock OpenROAD flow at a 1.7 ns divided-clock period and a 500 ns RCCLK period, timed after routing at the slow and fast Liberty with a 5% derate, and the tracker's power report at a 1 MHz RCCLK |

The sizing follows OPERA (Optimization with Ellipsoidal Uncertainty for Robust Analog IC Design, sections 3 and 4, with the ring-oscillator example of section 5.1). It fits monomials of ring frequency and supply current to ngspice sweeps of the ring, refitted locally around each pass's solution, takes threshold, length and width from the kit's global statistics as a confidence ellipsoid at 99.7%, with oxide thickness and junction capacitance as coefficient perturbations, adds the fit's worst error to both edges, and solves the robust program in log space with scipy. Its ring runs simulate the ring as drawn (sizing/drawn.py): every device without the kit's pre-layout estimate, the starvers split into the fingers that the extractor writes, and each node loaded with the wiring of the drawn ring. `make sizing` reports it feasible: code 0 at most 788.6 MHz at the fastest point, code 63 at least 826.6 MHz at the slowest, landing steps 4.6 to 9.4 MHz (sizing/result.txt). The ring, mirror and DAC sizes cite that file. The ring follows the starving current to the 0.72 power at tt and spreads 1.28 times at the code-32 current from ss, 1.08 V, -20 C to ff, 1.32 V, 85 C. An exponent near 1 was not reached at 800 MHz (doc/design_notes.rst).

### Drawn core

The ring and the DAC's unit array are drawn by layout/draw.py with the kit's PCells and are never committed. The DAC's units sit in one common-centroid array with the reference units at its centre and a ring of dummy units, and the five ring stages are one cell, interleaved so that every node has the same wiring. Each block has a configuration of kind analog (signoff/sanderling_dac.toml, signoff/sanderling_ring.toml) with zero DRC errors in the kit's deck, an LVS match and one row, and the models configuration simulates both extracted netlists in every bench.

Both extractions are reduced before simulation by layout/reduce.py, with every wiring capacitor kept. In the DAC the drawn reference and base units are merged back into the schematic's two m-devices and the tied-off dummies are dropped, which keeps about 100 transistors out of every transient. In the ring the fingers of each starver are merged back into one device, which keeps 20 transistors out and moves no frequency (ring bench at tt and fast, the same to six digits). The tool matches both reduced netlists against their schematics.

![DAC layout](doc/layout_dac.png) ![Ring layout](doc/layout_ring.png)

### Model

The model takes its tables from block runs at the corner under test. A DC run of the DAC into the mirror's input gives the output current at code 0 and with each bit alone, and the bit currents add. The analog chain with the divider running is simulated at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63, each for 20 ns from its operating point, and the ring's frequency is interpolated between these points in current (monotone cubic in log f against log I), which follows the bend of f(I) that adding bit steps in frequency would miss. The jitter bench's white and slow period jitter at the same corner sets the noise of each count. The search decides on the unrounded count at 128.5, the middle of the band in which the logic's whole count depends on the reference phase, so the model's code lies within one of every outcome of the phase.

The calibrate bench runs the whole circuit once, then the model's block runs at the same corner, and prints model_code_error and model_freq_error_pct beside the transistor figures. The model bench predicts the calibration from the block runs alone, with the supply and temperature coefficients at code 32, and carries the model's circuit fault at tt. Records too long for CI come from `make model` (doc/model.rst).

The logic bench builds every case's ring law with the model's DAC and ring classes and checks the logic's final code against the model's search: exactly where every trial is more than a count from 128.5, and within one code where the step is under a count.

### Drift tracking

With TRACK low, the code stays frozen after DONE, as the specification asks, and the clock then follows the supply and temperature. Trimmed at 1.20 V and 27 C and then held, it departs from its trimmed frequency by up to 5.7% at tt, 8.3% at slow and 5.3% at fast over 1.08 to 1.32 V and -20 to 85 C (row frozen_envelope, the envelope bench's block runs of the schematic chain with the extracted core in the CI run of e08701f), and it leaves 776 to 824 MHz at every corner: at 1.08 V and -20 C it runs at 749.8 MHz at tt and 734.0 MHz at slow, at 1.32 V and 85 C at 840.1 MHz at slow and 753.8 MHz at fast. Most of it is supply, because the ring follows its starving current only in part, and at the fast corner the ring slows down as the supply rises.

With TRACK high when DONE rises, the tracker holds it. RC_ON (EN AND RST_N AND DONE AND TRACK) starts the reference oscillator. Its charging current and its threshold both come from copies of IREF on the DAC's reference gate line, so VDD drops out of its period, and its threshold resistor is made of rppd segments whose body and heads cancel each other's temperature coefficient. The counter has a divider of its own behind the kit's clock gate, so the search's divider and clock stay stopped, and nothing of the logic runs at 400 MHz. The tracker, clocked by RCCLK, lets the oscillator settle for two periods, then opens the gate for two periods and closes it for one. It reads the count on the falling RCCLK edge in the middle of the closed period and compares windows by their difference modulo 256. The first window's count is kept as N0 (about 836 at tt, 1003 at slow and 691 at fast in the same run), and no correction is made before it is learned. After that the code moves down by one when a window reads N0 + 8 or more, and up by one when it reads N0 - 8 or less, stopping at 0 and 63. H = 8 lies above ceil(s/2) + 1 for the largest count step s that the envelope bench finds at any code it runs (7 at slow), so a reading's floor or ceiling cannot make the code limit-cycle. If TRACK rises after DONE, N0 is learned then, so the clock is held where it is at that moment. TRACK falling freezes the code and stops the oscillator and the counter, and EN or RST_N low resets everything, N0 included.

The envelope bench judges the steady state from block runs at every corner. It trims the chain at 1.20 V and 27 C with the model's search, takes the oscillator there for N0, and at each of the four supply and temperature ends and their four combinations runs the oscillator and the chain at the codes of the tracker's walk. The walk applies the logic's rule to the unrounded count, with N0 as either reading of the learned count, and the worse reading is kept. The model predicts the resting code from its own table, scaled to each point by the chain's frozen ratio at the trim code, and with the oscillator's frequency there.

The loop was run once through the whole circuit (the commands of `make tracking` on the circuits and decks of commit 34a1e93: the schematic with the extracted ring and DAC at tt, the logic in d_cosim, and the counter's flops as XSPICE flops that the counter check matched to the kit flops' count; doc/tracking.rst). DONE rose at 2.22 us on code 14 at 795.3 MHz. N0 was learned at 10.11 us, and the supply fell from 1.20 to 1.08 V over 0.4 us from 10.30 us. The code moved three times, to code 17, the last move read in the window from 22.67 us. At the end of the run the clock was at 796.3 MHz, +0.13% from its calibrated frequency. During the ramp the clock fell to 772.8 MHz, and 2.6 us of windows lay outside 776 to 824 MHz before the first move: the tracker moves the code by one at each window's decision, one every three oscillator periods, about 3.15 us, so a step of the supply is followed within a few windows, and the 2% row judges the steady state. The code went from 14 to 15 and 16 in the first two windows after the ramp. At code 16 the count lay within a count of N0 - 8, where a reading's floor or ceiling decides: the next window held the code and the one after moved it to 17, the code at which the envelope bench's walk at 1.08 V and 27 C rests too. That move was decided at 22.69 us, and the window decided at 25.84 us held code 17.

The power table below is one transient of the track_power bench in the CI run (row track_power) at tt, at the trimmed code, with a supply for every block: 100 ns in the state after DONE with TRACK low, then the oscillator on and the counter counting. The tracker's Verilated logic draws no current in ngspice, so its power comes from the flow's power report at a 1 MHz RCCLK with the search's clock stopped.

| Block | TRACK low (uW) | TRACK high (uW) |
|---|---|---|
| Reference current (IREF at VDD) | 24.0 | 24.0 |
| DAC | 39.8 | 39.8 |
| Mirror | 167.6 | 167.6 |
| Ring | 117.3 | 117.3 |
| Buffer and 50 fF load | 191.4 | 191.9 |
| Search divider, stopped | 15.2 | 15.4 |
| Counter and its clock gate | 11.2 | 111.1 |
| Reference oscillator | 0.0 | 33.0 |
| Logic's kit buffers | 0.0 | 0.0 |
| Tracker logic, the flow's power report at a 1 MHz RCCLK | | 22.5 |
| Total | 566 | 723 |

The counter draws its most while the gate is open, and the window reads that whole state, so the TRACK-high figure is an upper bound. In the chip the gate is open for two of every three oscillator periods.

## Open items

signoff/pending holds no key: every row of the specification and every project row of the tracker has its bench and is met at every corner that it names, `make tracking` has been run (doc/tracking.rst), and the quiet run of `.ci/run` on two cores took 172.5 CPU minutes, inside the plan's 180 (Cost, below). What the project leaves out:

- The mirror, the buffer, the reference oscillator and the counter are not drawn. They are simulated from their schematics with the estimated wire loads.
- The calibrate bench leaves the counter's nine flops out and holds the count inputs at zero in their place. With TRACK low they are held cleared behind a closed clock gate, which the bench keeps, and nine idle flops as transistors would about triple its CPU time (doc/design_notes.rst). The track_power bench simulates them.
- The tracking loop was run through the whole circuit once, at tt, with a falling supply, and read as the record says. It was not run at slow or fast, at other temperatures, with mismatch or with a rising supply; those come from the envelope bench's block runs and the logic bench. Its counter's flops are XSPICE flops, which the counter check matches to the kit flops at two readings of one gated clock (141 and 27, at tt). The deck stops and resumes at each checkpoint, and no run without the stops was made to compare.
- The oscillator was not run with mismatch. Its comparators' offsets move its frequency, which the tracker does not mind, but not its drift to first order.
- The model's tracked code is within one code of the block runs' at every corner, the limit itself, because the chain's frozen ratio changes with the code by 0.35 to 0.56% over the codes of a walk, and the model scales its table by the ratio at the trim code.
- The jitter estimate uses the schematic stage, with the kit's pre-layout estimate, on the extracted bias, and not the drawn stage.
- The model's supply and temperature figures are linear coefficients taken at code 32 with one step of 60 mV and 25 C from the corner. They are printed by the model bench and doc/model.rst, but the supply_span and temperature_drift rows come from the trim benches on transistors. At slow the linear figure (8.3%) lies well above the bench's 1.14 to 1.26 V span (5.3%), because the ring is more sensitive to supply near 1.08 V.
- The steps bench reads each code statically, so the mirror's settling tail after a carry (about 40 ns to 0.05 MHz) is covered only by the calibrate bench's landing and the code-32 settle bench.

## Cost

CPU time of each bench in the run of `.ci/run` on a clean clone of commit e08701f (wall time of each run folder, one thread a run, with at most 4 runs at a time on 8 cores):

| Bench | Simulated | Runs | CPU minutes |
|---|---|---|---|
| calibrate (whole circuit, then the model's block runs) | 2.32 us, then 9 chain points of 20 ns, a DC run and a .noise run | 3 | 71.0 (21.0 to 26.2 a run, about 1.5 of it the model) |
| steps (DAC to buffer, one run per code) | 64 times 8 ns | 13 (three corners, ten mismatch samples) | 40.3 (2.7 to 3.3 a run) |
| startup | 0.24 us | 3 | 3.4 |
| settle | 0.62 us | 1 | 3.9 |
| supply and temperature (trim searches, a run per point) | 9 times 40 ns | 3 | 5.9 |
| model (block runs alone, tt) | 11 chain points of 20 ns, a DC run and a .noise run | 1 | 1.4 |
| jitter (.noise) | | 3 | 0.2 |
| rcosc (the oscillator alone, nine points) | 9 times about 3 us, 1 ns step ceiling | 3 | 1.6 |
| envelope (the model's block runs, the trim, nine oscillator points and the chain at the walk's codes) | 27 to 39 chain points of 20 ns and 9 oscillator runs a corner | 3 | 13.3 (3.7 to 5.0 a run) |
| track_power (trim, one transient by block, the flow again for the logic's power) | 6 chain points of 20 ns, then 0.3 us | 1 | 8.9 |
| logic (Verilator build and run of both testbenches), reset (Icarus), flow (OpenROAD) | | 1 each | 0.3, under 0.1, 2.2 |
| faults of the clock (mirror fault on the model bench, both logic faults on the logic bench, the oscillator's fault on the rcosc bench at three corners, code order on the cosim test) | | 5 | about 6 |
| dac and ring configurations (DC and ring benches, faults) | | | about 3 |
| Python tests, logic build, layout, extraction, DRC and LVS | | | about 3 |

The whole `.ci/run` took 45.0 minutes of wall time and 162.6 CPU minutes (161.4 user and 1.3 system; exit 0; SIGNOFF PASS for the clock, the DAC and the ring), inside the plan's 180 CPU minutes. On a machine with two cores that is about 85 minutes, inside CI's limit of 120.

The run of `.ci/run` on a clean clone of commit 34a1e93, whose CI benches simulate the same decks as e08701f's (what changed since is comments, a shared naming helper and the tracking run's own files), with an empty HOME and held to two cores with taskset, took 96.0 minutes of wall time and 188.9 CPU minutes (exit 0; SIGNOFF PASS for the clock, the DAC and the ring), with the tracking run on a third core throughout and the counter check on a fourth for its first 32 minutes. The run on a clean clone of commit b02dc78, whose CI benches simulate the same decks again (what changed since 34a1e93 is the tracking record's own files, the documents and the band of a plot), with an empty HOME, held to two cores with taskset and with no other simulation or build running on the machine, took 87.9 minutes of wall time and 172.5 CPU minutes (171.3 user and 1.2 system; exit 0; SIGNOFF PASS for the clock, the DAC and the ring, 5 of 5 faults of the clock caught): inside CI's 120 minutes and the plan's 180 CPU minutes. The worst figure of each row in its reports (build/signoff/*/report.json) is the one in the table of results, to the table's precision; the figures at the other corners were not compared. The same decks take about 10 CPU minutes more on two cores than on eight (162.6 at e08701f), and the loaded run of 34a1e93 about 16 more again, so the margin to the ceiling is about 7.5 CPU minutes on a quiet two-core machine and is used up by a busy one.

The tracker adds to every calibrate run: the oscillator (27 rppd segments, 27 transistors of its own and three kit cells), the counter's clock gate, clocked at the ring's rate, five more kit buffers at the logic's crossings and the tracker's inputs and outputs of the d_cosim instance. The first 300 ns of the calibrate deck at tt, run alone on a quiet machine with `rusage`, took 119.8 CPU seconds before the tracker (commit fc04673), 141.4 s with the tracker but no oscillator, 163.6 s with the oscillator on ideal resistors in place of its rppd segments, and 166.1 s as built. The oscillator's resistors add 2.5 s, 2.1% of the bench, inside the plan's 10%. Its transistors and capacitors add 22 s, and the rest of the tracker 22 s. The whole CI run's calibrate bench went from 63.7 to 71.0 CPU minutes (+11%). The number of Newton iterations stays within 1.4%, so the extra time is the evaluation of the added devices.

Design notes are in doc/design_notes.rst, the review of the plan in doc/design_review.rst, the settings comparison in doc/simulator_settings.rst and the crossing runs in doc/crossings.rst.
