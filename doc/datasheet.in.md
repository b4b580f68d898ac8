# Sanderling-clock datasheet

Sanderling-clock is an 800 MHz clock macro for IHP SG13G2. A five-stage current-starved ring oscillator sets the frequency, and a 6-bit binary-weighted current DAC fed by a 20 uA reference sets the ring's starving current through a cascoded PMOS and NMOS mirror. At every wake-up a binary search counts the ring, divided by two, over 16 cycles of a 50 MHz reference and trims it to within 3% of 800 MHz. DONE then rises once, the code stays frozen and the reference can be switched off.

Every figure below names the run that made it. "CI" is {run}, in which `signoff run` simulates the five drawn analog blocks (DAC, mirror, ring, buffer and reference oscillator) from their reduced extractions and the divider, counter and logic from the kit's cell netlists and the RTL. "Model" is the Python model built from block runs at the same corner. "make model" is the record run of that model against the analog chain at all 64 codes, made outside CI on commit 7390dec, the commit of the CI run, with all five blocks drawn.

## Functions

- Clock output of 800 MHz into 50 fF, with a level-restoring buffer and a separate driver for the divider.
- Self-calibration at every rising edge of RST_N (with EN high), to within 776 to 824 MHz at every process, supply and temperature corner.
- Trim code (CODE5 to CODE0) and DONE as outputs. The code is stable for at least one divided cycle before DONE rises, and neither moves after DONE.
- Power-down with EN low. The DAC output, the mirrors and the ring are off, and only the reference diode keeps carrying IREF.
- A missing REFCLK stalls the search with DONE low, which the host can see.
- Drift tracking with TRACK high after DONE. A reference oscillator of about 1 MHz, copied from IREF, times a count of the divided clock, and the code moves by one whenever the count leaves the count N0 learned at the start by H = (N0 >> 7) + 2 or more. REFCLK is not needed. N0 is kept until EN or RST_N falls, so TRACK may be pulsed.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, held between 1.08 and 1.32 V |
| IREF | input | 20 uA sunk by the macro, constant over temperature, present whenever VDD is |
| REFCLK | input | 50 MHz, needed from the release of RST_N until DONE |
| RST_N | input | low resets the logic, and a rising edge starts a calibration |
| EN | input | low powers the DAC output, mirrors and ring down and resets the logic |
| CLKOUT | output | 800 MHz into 50 fF |
| CODE5..CODE0 | output | trim code, frozen after DONE |
| DONE | output | rises once per calibration |
| TRACK | input | low: the code stays frozen after DONE. High: the code is tracked after DONE without REFCLK |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current IREF | | 20 | | uA |
| REFCLK frequency | | 50 | | MHz |
| REFCLK edges, through 50 ohm | | 200 | | ps |
| CLKOUT load | | | 50 | fF |

The benches load each code pin and DONE with 5 fF.

## Operation

The host raises EN, then pulses RST_N low and releases it. The logic's reset is RST_N AND EN, asserted at once and released through two flops of the divided clock. After 8 reference cycles of settling the search sets each bit from CODE5 down, lets one reference cycle pass, counts divided cycles between two synchronised reference edges 16 cycles apart, and clears the bit when the count exceeds 128. DONE rises one divided cycle after bit 0 is written, and the divider then stops. A calibration takes 110 reference cycles from the release, 8 to settle and 17 for each bit, or 2.2 us. Dropping EN or pulsing RST_N at any time restarts the search.

## Drift tracking

With TRACK low the code stays frozen after DONE and the clock follows the supply and temperature. Trimmed at 1.20 V and 27 C and then held, it departs from its trimmed frequency by up to {frozen_envelope@tt:.1f}% at tt, {frozen_envelope@slow:.1f}% at slow and {frozen_envelope@fast:.1f}% at fast over 1.08 to 1.32 V and -20 to 85 C, and can leave 776 to 824 MHz. With TRACK high when DONE rises, the tracker learns N0 from the first window and then holds the clock within the rows below. If TRACK rises for the first time later, N0 is learned then, so the clock is held where it is at that moment. TRACK falling freezes the code and stops the oscillator and the counter but keeps N0, and TRACK rising again resumes the windows against it, so the code returns to the count of the trimmed frequency. EN or RST_N low resets everything, N0 included.

TRACK may be pulsed. A pulse must last 8.5 oscillator periods to decide one window, because the oscillator's first edge comes about one period after TRACK rises and the first window is decided on the eighth edge. Each further window in a pulse adds three periods and at most one more step. At the slowest oscillator draw found (730.7 kHz, one of ten mismatch draws of the drawn oscillator at slow) the shortest pulse is {track_power.pulse_us@tt:.1f} us. Pulsed tracking follows slow drift, such as temperature, one step a pulse. Continuous tracking follows the supply too.

| Parameter | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Reference oscillator frequency at 1.20 V, 27 C (kHz) | {rcosc.freq_khz@tt:.1f} | {rcosc.freq_khz@slow:.1f} | {rcosc.freq_khz@fast:.1f} | | CI, rcosc |
| Oscillator's largest departure over supply and temperature (%) | {rcosc_drift@tt:.2f} | {rcosc_drift@slow:.2f} | {rcosc_drift@fast:.2f} | 1 | CI, rcosc |
| Oscillator's largest departure, worst of 10 mismatch samples (%) | {rcosc_drift_mismatch@max:.2f} | | | 1 | CI, rcosc |
| Clock's largest departure, code frozen (%) | {frozen_envelope@tt:.2f} | {frozen_envelope@slow:.2f} | {frozen_envelope@fast:.2f} | reported | CI, envelope |
| Clock's largest departure, tracked (%) | {tracked_envelope@tt:.2f} | {tracked_envelope@slow:.2f} | {tracked_envelope@fast:.2f} | 2 | CI, envelope |
| Tracked clock's worst distance from 800 MHz (%) | {tracked_clock@tt:.2f} | {tracked_clock@slow:.2f} | {tracked_clock@fast:.2f} | 3 | CI, envelope |
| Model's tracked code against the block runs' (codes) | {model_track_code@tt:.0f} | {model_track_code@slow:.0f} | {model_track_code@fast:.0f} | 1 | CI, envelope |
| Supply power with TRACK high (mW) | {track_power@tt:.3f} | | | 0.8 | CI, track_power |
| Average supply power, one {track_power.pulse_us@tt:.1f} us pulse a millisecond (mW) | {track_power.pulsed_power_mw@tt:.3f} | | | | computed from CI's track_power states |

The envelope rows come from block runs: the oscillator and the analog chain at each supply and temperature end and their four combinations, with the tracker's rule applied to the counts. With the kit's mismatch, 10 draws of the chain and the oscillator at each of tt, slow and fast (make envelope-mismatch at commit d3f8988, outside CI, with only the ring and the DAC drawn, doc/envelope_mismatch.rst) all met both rows: the tracked departure was at most 1.23% and the tracked clock within 1.78% of 800 MHz. The loop with the logic in d_cosim was run once at tt, outside CI (the commands of `make tracking` on the circuits and decks of commit 34a1e93, the counter's flops as XSPICE flops that the counter check matches to the kit flops): after the supply fell from 1.20 to 1.08 V, the clock read 772.8 MHz until the code's first move, and the code moved from 14 to 17 and rested there at 796.3 MHz, +0.13% from its calibrated frequency (doc/tracking.rst). That run predates the kept N0, the 11-bit count, H from N0 and the resized oscillator, and was not repeated. The logic bench checks those, with cases for TRACK dropped and raised, N - N0 of +150 and -150, the largest N0 and pulses.

| Block | TRACK low (uW) | TRACK high (uW) |
|---|---|---|
| Reference current (IREF at VDD) | {track_power.reference_low_uw@tt:.1f} | {track_power.reference_high_uw@tt:.1f} |
| DAC | {track_power.dac_low_uw@tt:.1f} | {track_power.dac_high_uw@tt:.1f} |
| Mirror | {track_power.mirror_low_uw@tt:.1f} | {track_power.mirror_high_uw@tt:.1f} |
| Ring | {track_power.ring_low_uw@tt:.1f} | {track_power.ring_high_uw@tt:.1f} |
| Buffer and 50 fF load | {track_power.buffer_low_uw@tt:.1f} | {track_power.buffer_high_uw@tt:.1f} |
| Search divider | {track_power.divider_low_uw@tt:.1f} | {track_power.divider_high_uw@tt:.1f} |
| Counter and its clock gate | {track_power.counter_low_uw@tt:.1f} | {track_power.counter_high_uw@tt:.1f} |
| Reference oscillator | {track_power.rcosc_low_uw@tt:.1f} | {track_power.rcosc_high_uw@tt:.1f} |
| Logic's kit buffers | {track_power.control_low_uw@tt:.1f} | {track_power.control_high_uw@tt:.1f} |
| Tracker logic, flow's power report at a 1 MHz RCCLK | | {track_power.track_logic_uw@tt:.1f} |
| Total (mW) | {track_power.power_low_mw@tt:.3f} | {track_power.power_mw@tt:.3f} |

The power table is one transient of the track_power bench at tt, at the trimmed code, with the counter counting for the whole window, which is its largest current. In the chip the gate is open for two of every three oscillator periods. The oscillator's TRACK-high power comes from its own run at the same corner over whole periods, because its bias line settles about 1 us after RC_ON, after the transient's window. The pulsed average is computed from the TRACK-low and TRACK-high totals and the pulse's duty, not simulated.

## Electrical characteristics

Min, typical and max are taken over the corners that each row names: tt (1.20 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and capacitors worst) and fast (ff, 1.32 V, 85 C, best). Where a row uses ten mismatch samples, min and max are over the samples.

| Parameter | Corners | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Calibrated frequency (MHz) | all | {clock@min:.1f} | {clock@tt:.1f} | {clock@max:.1f} | 776 to 824 | CI, calibrate |
| Final code at slow, tt and fast | all | {calibrate.code@slow:.0f} | {calibrate.code@tt:.0f} | {calibrate.code@fast:.0f} | | CI, calibrate |
| Calibration time from RST_N release (us) | all | {calibration_time@min:.3f} | {calibration_time@tt:.3f} | {calibration_time@max:.3f} | 3 | CI, calibrate |
| Rising edges of DONE | all | 1 | 1 | 1 | exactly 1 | CI, calibrate |
| Code changes after DONE | all | 0 | 0 | 0 | 0 | CI, calibrate |
| Output duty cycle (%) | all | {duty_cycle@min:.1f} | {duty_cycle@tt:.1f} | {duty_cycle@max:.1f} | 45 to 55 | CI, calibrate |
| Supply power after DONE (mW) | tt | | {power@tt:.2f} | | 0.8 | CI, calibrate |
| Largest step between adjacent codes (MHz) | tt, 10 samples | {step_size@min:.2f} | | {step_size@max:.2f} | 16 | CI, steps |
| Smallest step between adjacent codes (MHz) | tt, 10 samples | {step_inversion@min:.2f} | | {step_inversion@max:.2f} | above 0 | CI, steps |
| Largest step, no mismatch (MHz) | all | {step_size_corners@min:.2f} | {step_size_corners@tt:.2f} | {step_size_corners@max:.2f} | 16 | CI, steps |
| Smallest step, no mismatch (MHz) | all | {monotonic@min:.2f} | {monotonic@tt:.2f} | {monotonic@max:.2f} | above 0 | CI, steps |
| Supply span, 1.14 to 1.26 V, code held (%) | slow, fast | {supply_span@min:.2f} | | {supply_span@max:.2f} | 15 | CI, supply |
| Temperature drift, -20 to 85 C, code frozen at its 27 C value (%) | tt | | {temperature_drift@tt:.2f} | | 10 | CI, temperature |
| Start-up after EN at code 0 (ns) | all | {startup@min:.1f} | {startup@tt:.1f} | {startup@max:.1f} | 200 | CI, startup |
| RMS period jitter, estimate from .noise of one stage (ps) | all | {period_jitter@min:.2f} | {period_jitter@tt:.2f} | {period_jitter@max:.2f} | 3 (stretch) | CI, jitter |
| First counting window against settled, code 32 (MHz) | tt | | {first_trial_settling@tt:.2f} | | within 1 | CI, settle |

The jitter figure is an estimate. ngspice has no periodic noise analysis, so the bench holds one drawn stage, cut from the ring's extraction, at its trip point on the extracted bias and integrates the noise of each edge's current over one stage delay (white part), and adds the slow noise of the bias lines as if every edge of a period moved together.

## Uncalibrated spread and trim range

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Frequency at code 32, before trim (MHz) | {untrimmed_frequency@tt:.1f} | {untrimmed_frequency@slow:.1f} | {untrimmed_frequency@fast:.1f} | CI, calibrate |
| Frequency at code 0 (MHz) | {record.f0_mhz@tt:.1f} | {record.f0_mhz@slow:.1f} | {record.f0_mhz@fast:.1f} | make model, the model's chain run at the code |
| Frequency at code 63 (MHz) | {record.f63_mhz@tt:.1f} | {record.f63_mhz@slow:.1f} | {record.f63_mhz@fast:.1f} | make model, the model's chain run at the code |

The untrimmed frequency spreads from {untrimmed_frequency@slow:.1f} MHz at slow to {untrimmed_frequency@fast:.1f} MHz at fast, and the trim range covers 800 MHz at every corner with codes to spare at both ends.

## Model

The model builds f(code) from the ring's frequency measured at nine codes and interpolated in current, applied to the DAC current, whose bit currents superpose and come from a DC run at the same corner. It runs the search on the unrounded count, deciding at 128.5, and adds the jitter estimate to each count. The calibrate bench runs the whole circuit once and the model's block runs at the same corner, and holds the model to that transistor run.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Model's final code against the transistor run's (codes) | {model_code@tt:.0f} | {model_code@slow:.0f} | {model_code@fast:.0f} | 1 | CI, calibrate |
| Model's frequency at the transistor run's code against it (%) | {model_frequency@tt:.3f} | {model_frequency@slow:.3f} | {model_frequency@fast:.3f} | 1 | CI, calibrate |
| Calibrated frequency that the model predicts (MHz) | {model_clock@tt:.1f} | | | 776 to 824 | CI, model |
| Table error against the chain at all 64 codes (%) | {record.table_error_pct@tt:.3f} | {record.table_error_pct@slow:.3f} | {record.table_error_pct@fast:.3f} | 0.15 (design) | make model |
| Searches within one code of the model's, over 10,000 reference phases | 100% | 100% | 100% | | make model |

doc/model.rst holds the model's full record at every corner: every step, the jitter carried into the count and the final frequency, and the final codes over the reference phases.

![Frequency against code](model_vs_code.png)

## Logic

| Figure | Value | Limit | Source |
|---|---|---|---|
| Self-checking bench failures (Verilator, {logic.cases@tt:.0f} search and {logic.track_cases@tt:.0f} tracker cases) | {logic_bench@tt:.0f} | 0 | CI, logic |
| Unknown outputs after reset (Icarus) | {logic_reset@tt:.0f} | 0 | CI, reset |
| Worst slack at the slow corner, 5% derate (ns) | {flow_slack_slow@tt:.3f} | at least 0 | CI, flow |
| Worst slack at the fast corner, 5% derate (ns) | {flow_slack_fast@tt:.3f} | at least 0 | CI, flow |
| Routing violations | {flow_violations@tt:.0f} | 0 | CI, flow |

The search runs on the divided clock and is constrained at 1.7 ns, which covers f(32) at the fastest point with margin, since the search never runs the ring faster than that. The tracker runs on the reference oscillator's RCCLK, constrained at 500 ns and asynchronous to the divided clock, because the search's code reaches it only once frozen after DONE. Both go through the kit's stock OpenROAD flow as one block with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| Ring, drawn | {ring_area@min:.0f} | CI, LVS of the drawn ring |
| DAC unit array, drawn | {dac_area@min:.0f} | CI, LVS of the drawn DAC |
| Mirror, drawn | {mirror_area@min:.0f} | CI, LVS of the drawn mirror |
| Buffer, drawn | {buffer_area@min:.0f} | CI, LVS of the drawn buffer |
| Reference oscillator, drawn | {rcosc_area@min:.0f} | CI, LVS of the drawn oscillator |
| Analog macro, the five drawn blocks | {ring_area+dac_area+mirror_area+buffer_area+rcosc_area@min:.0f} | CI, the sum of the rows above |
| Logic, routed core | {flow.core_area_um2@tt:.0f} ({flow.cells@tt:.0f} cells) | CI, flow |

The counter and the search's divider are kit flops, to be placed with the logic, and are in neither figure.

## Plots

![Calibration at tt](calibration.png)

![DAC layout](layout_dac.png) ![Ring layout](layout_ring.png)
