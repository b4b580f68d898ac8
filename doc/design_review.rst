Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan, working concrete cases through it and recomputing
its budgets. A second reading of the plan later added case S1, and a review of
the first whole circuit, with runs at crossings and mode changes, added R11 to
R16. The table keeps
each failing case, its severity, the fix, and the test or run that now covers
it. Every covering part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Verilated logic never sees an edge on a reset that is low from time 0,
       so an asynchronous reset branch never runs and a divider reset of EN
       AND RUN would hold the only clock stopped.
     - blocks calibration at every corner
     - Every flop resets to 0, so the all-zero start is the reset state. The
       divider is reset by EN AND NOT DONE. Benches raise RST_N, pull it low
       and release it.
     - calibrate bench (done_once, calibration_time) at tt, slow and fast;
       tests/test_cal_cosim.py; the logic bench (row logic_bench), whose
       first case holds RST_N low from time 0 in Verilator and must land on
       the model's code; the Icarus reset test (row logic_reset).
   * - R2
     - vlnggen puts d_cosim port index 0 on a vector's most significant bit,
       so a wrong order reverses the code silently.
     - reverses the trim code
     - The order is fixed in the wrapper and written beside the instance.
     - clock_tt and clock; tests/test_cal_cosim.py, whose target code 26
       reads differently reversed, and which judges the planted fault
       reversed_code_order (the test fails on it).
   * - R3
     - With f following the DAC current, a step under one count (6.25 MHz)
       lets two codes share the count's phase band, and a rounding model
       lands two codes off.
     - likely misses model_code
     - The sizing bounds the step at every landing code (6.25 to 12 MHz),
       with the ring's fitted current exponent. The model decides on the
       unrounded count at 128.5.
     - the robust program's constraint check (make sizing, feasible); steps
       bench; model_code and model_frequency at tt, slow and fast (calibrate
       bench); the logic bench's cases with steps under a count, which must
       land within one code of the model; the 10,000-run reference-phase
       sweep of `make model` (doc/model.rst).
   * - R4
     - Adding bit steps in frequency misses the bend of f(I) by up to 1.4%.
     - likely misses the model rows
     - The model applies the ring's f(I), run at nine codes and interpolated
       in current, to bit currents that superpose, from a DC run.
     - model_code and model_frequency at tt, slow and fast; the table error
       at every code and corner in doc/model.rst (`make model`).
   * - R5
     - The logic timed at 1.25 ns fails slow Liberty with derate.
     - likely misses flow_slack_slow
     - f(32) at the fastest point is kept under 1.15 GHz and the logic is
       constrained at 1.7 ns.
     - the sizing's f(32) constraint; calibrate at the fast corner; the
       OpenROAD flow at 1.7 ns with a 5% derate (rows flow_slack_slow,
       flow_slack_fast and flow_violations).
   * - R6
     - EN low collapsed the DAC gate line, which only IREF could recharge,
       and a switch in series with IREF would leave the bench source with no
       path.
     - likely misses startup at slow
     - The reference diode carries IREF while EN is low, and EN opens only
       the DAC's output and dump nodes, the mirrors and the ring.
     - startup bench at tt, slow and fast; calibrate bench
   * - R7
     - Range end points a count beyond what the search needs cost 12% of
       trim range.
     - risk that the sizing has no solution
     - Code 0 at the fastest point at most 790 MHz, code 63 at the slowest
       at least 810 MHz.
     - the robust program's constraints; clock at every corner
   * - R8
     - Threshold, length and width alone barely move a starved ring, so the
       ellipsoid undersizes the trim range.
     - risk of missing clock at a corner
     - The ellipsoid takes the kit's global statistics of threshold, length
       and width, with oxide and junction capacitance as coefficient
       perturbations. For this ring the length and threshold groups
       dominate, not oxide and junction capacitance.
     - tests/test_sizing.py bracket run; the ring configuration's row
       ring_code32_bracket on the extracted ring
   * - R9
     - The accuracy budget counted one step and one count twice.
     - budget error
     - The step has its own range.
     - step_size row
   * - R10
     - The CPU budget left out the planted faults and underrated the steps
       bench.
     - misses the CI time aim
     - Benches are budgeted by simulated time, the fault aims at a
       typical-corner row, and the CPU time of each bench is measured.
     - the README's table of bench cost and CI wall time
   * - S1
     - Cutting DAC units off disturbs the shared gate line for 50 to 75 ns.
       Near code 32 the first count then reads about 3.5% low, bit 5 is
       kept, and the clock lands above 824 MHz.
     - misses clock where f(32) is 810 to 840 MHz
     - Every switched unit is steered between the output and a dump node
       while EN is high, so its gate charge does not move when its bit does.
     - the settle bench and its project row first_trial_settling at tt,
       which compares the first counting window at code 32 with the settled
       frequency (the whole-circuit run with IREF at 0.855 that covered it
       before was removed to save CI time)
   * - R11
     - DONE rose on the same divided-clock edge as the last code write, so at
       every even final code CODE0 fell just after DONE.
     - misses code_frozen wherever the code is even
     - DONE rises one divided cycle after the last code write (FINISH state).
     - the logic bench (row logic_bench), every final code 0 to 63 in
       Verilator with the code held a divided cycle before DONE, and the
       planted fault done_with_last_write, the old logic, on which it reports
       45 failures; calibrate at every corner, where tt lands on code 14, an
       even code, with no code change after DONE
   * - R12
     - A step window of 6.25 to 12 MHz took a whole count as the phase band
       and left the robust program no solution.
     - robust program infeasible
     - Window 4.5 to 12 MHz at every landing code, and at tt every step at
       most 12 MHz.
     - make sizing (feasible, landing steps 4.5 to 9.2 MHz);
       tests/test_sizing.py; step_size_corners at every corner
   * - R13
     - The ring's switch was hardly stronger than its starver, so the
       frequency spread 1.74 times at a fixed current and followed the
       current to the 0.5 to 0.7 power.
     - robust program infeasible, no trim range at slow, steps over 16 MHz at
       fast
     - Switches 2.6 times wider than before, and starvers of 0.3 um in two
       fingers, sizes from the program's result. Exponent 0.72, spread 1.28 at
       the code-32 current. An exponent near 1 was not reached at 800 MHz
       (see the design notes).
     - make sizing; tests/test_sizing.py; steps at every corner; the landing
       codes of calibrate at every corner
   * - R14
     - The ellipsoid's fastest point missed the ff ring by 5% and the fit's
       worst error was 8.4%.
     - risk of missing clock at the fast end
     - Local refits (4 to 6%), the worst fit error added to both edges, and a
       bracket run of the kit's ss and ff rings. The sizing simulates the ring
       as drawn (no pre-layout estimate, split starver fingers, extracted
       wiring), since the first drawn ring ran 5 to 9% faster than the
       schematic it was sized on and missed the bracket at fast.
     - tests/test_sizing.py bracket test (no expected failure); the ring
       configuration's row ring_code32_bracket on the extracted ring at tt,
       slow and fast
   * - R15
     - CI took 58 minutes and 267 CPU minutes, with more runs to come.
     - CI over its time limit
     - Reference and base units as kit m-devices, the ring's starver fingers
       merged back after extraction, the DAC fault moved to a DC bench, the
       fourth whole-circuit run replaced by the settle bench, every code of
       the steps bench and every trim point run from its own operating point
       for 8 and 12 ns, shorter calibrate and startup runs, four runs at a
       time, and a CPU budget
       with each bench's cost in the README.
     - the README's cost table from the CI run; doc/simulator_settings.rst
       (the steps bench's reading against a settled run)
   * - R16
     - A model bench that repeats the whole-circuit calibration doubles the
       most expensive run.
     - CI cost
     - The calibrate bench is a command that runs the whole circuit once and
       then the model's block runs at the same corner, and compares the
       model with that one transistor run (model_code_error,
       model_freq_error_pct).
     - model_code and model_frequency at tt, slow and fast, with the bench's
       cost in the README


Drift tracker
-------------

The drift tracker (TRACK mode) was reviewed as a plan before it was built, by
reading the completed specification, the plan of the mode and the kit's models
and Liberty. Its five findings and what now covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The logic kept running on the 400 MHz divided clock after DONE. About
       60 kit flops and their clock net draw about 0.9 mW there, which a
       transient never shows, because d_cosim draws no supply current.
     - misses the power row with TRACK high, unseen
     - The search's divider stays stopped after DONE. The ring is counted by
       a ripple counter of kit flops (nine, twelve since U3) at transistor level behind the
       kit's clock gate (sg13g2_lgcp_1), with a divider of its own, read by
       the logic only while the gate is closed. The tracker runs on RCCLK.
       The logic's power comes from the flow's power report and is added to
       the transient's supply power.
     - the track_power row at tt (bench track_power: one transient with a
       supply for every block, plus the flow's report of the logic at a
       1 MHz RCCLK), 0.723 mW in the CI run of e08701f, of which the
       counter takes 0.111 mW and the logic 0.023 mW
   * - T2
     - A comparator delay of about 6 ns in a 160 ns period moves the period
       by +1.7 and -1.3% over supply and temperature, alone more than the
       tracker's 2% row.
     - misses the tracked envelope
     - The oscillator runs at about 1 MHz, so its period is well over 100
       times its comparators' delay, and its charging current and threshold
       both come from IREF.
     - rcosc_drift at tt, slow and fast (bench rcosc, nine supply and
       temperature points each), 0.29 to 0.35% in the CI run of e08701f,
       with a comparator delay of 8.7 ns in a 1.05 us period; the planted
       fault rcosc_threshold_one_resistor, which rcosc_drift catches at tt
       and fast
   * - T3
     - A count reads its floor or its ceiling, so with H = 4 and about 512
       counts any step above 9.4 MHz limit-cycles the code.
     - limit cycle, budget error
     - N0 of about 800 counts over two oscillator periods, and H = 8, above
       ceil(s/2) + 1 for the largest count step s at any reachable code. H
       now follows N0 (U4).
     - the logic bench's limit-cycle case at the largest step (row
       logic_bench); the envelope bench, which applies the tracker's rule to
       the chain's runs, fails on a limit cycle and prints the H that the
       steps need (tracked_envelope at tt, slow and fast: H of 6, 7 and 6
       needed in the CI run of e08701f); at the crossing of fast transistors
       with the worst passives (make crossings-tracker) the steps need
       H = 8, the logic's own, with no count to spare
   * - T4
     - N0 was learned only when DONE rose with TRACK high, so TRACK raised
       later compared every count with 0 and walked the code to 0.
     - drives the clock far off target
     - No correction before N0 is learned. N0 is learned at the first window
       after tracking starts, at DONE or at TRACK's later rise, and is
       cleared by reset and by TRACK falling. Since U2, TRACK falling keeps
       it.
     - the logic bench's case that raises TRACK after DONE (row
       logic_bench), and its case that drops and raises TRACK again;
       make tracking at commit 34a1e93 (doc/tracking.rst), where N0 is
       learned at 10.11 us, before the supply's ramp at 10.30 us; the
       code holds 14 until then, and its first move reads in the window
       from 13.07 us
   * - T5
     - A timing resistor of 115 to 480 kohm in segments that null rppd's
       temperature coefficient would put hundreds of r3_cmc instances into
       every whole-circuit run.
     - CI over its ceiling
     - The threshold resistor carries a full copy of IREF, so it is tens of
       kilohms in a few dozen segments. The loop transient runs outside CI.
     - the README's cost table, which gives the calibrate bench's CPU time
       with and without the oscillator: its 27 segments add 2.1% to the
       first 300 ns of the tt run, and the calibrate bench went from 63.7 to
       71.0 CPU minutes in CI with the whole tracker; the whole .ci/run on
       a clean clone of b02dc78, held to two cores on a quiet machine, took
       172.5 CPU minutes against the plan's 180

Drift tracker as built
----------------------

The built tracker was reviewed again, with runs of the oscillator under the
kit's mismatch, the envelope bench with mismatch draws and the oscillator
switched on and off. Its seven findings, U1 to U7, and what now covers each
are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the kit's mismatch the first oscillator drifted up to 1.17% at
       tt, 1.10% at slow and 1.15% at fast, against 0.35% without. Its
       charging copy, two weak-inversion units on the DAC's gate line, set
       the period's ratio, and the copy's error goes with gm/Id, which falls
       with temperature. The bench also stopped on a draw whose comparator
       tripped before its ramp reached the threshold.
     - misses the oscillator row with mismatch
     - Threshold and charging copies of one 2u/20u unit on a local gate line
       near gm/Id of 7 per volt, 40 um2 in the charging copy and fifteen
       units in the threshold copy. The comparators' tails on the same line
       and a 4 um PMOS mirror. The delay is read only where a ramp passes
       its threshold.
     - row rcosc_drift_mismatch, 10 samples at tt in CI (0.13 to 0.43% in
       the CI run of d3f8988); design runs with 10 samples at slow (0.22 to
       0.55%) and fast (0.20 to 0.54%) at commit d3f8988; tests/test_rcosc.py,
       whose early-trip case has no delay
   * - U2
     - N0 was relearned at every rise of TRACK, so a host that drops TRACK,
       lets the ring drift and raises it again holds the drifted clock.
     - holds a drifted clock
     - N0 is learned once a calibration and cleared only through DONE, by
       EN or RST_N.
     - logic bench cases return (TRACK dropped, the ring 4% fast, TRACK
       raised: the code returns to the trimmed count), drop and pulse (row
       logic_bench); the reset test's checkpoints with TRACK dropped and
       raised (row logic_reset)
   * - U3
     - With N0 kept, N - N0 can reach about +-144 counts, which an 8-bit
       difference reads with the wrong sign.
     - runs the clock away
     - The counter holds the whole count in eleven ripple flops, and N - N0
       is taken unwrapped in 12 bits.
     - logic bench cases wide_fast and wide_slow at N - N0 of +150 and -150
       (row logic_bench); the counter check by hand on the twelve-flop
       counter (397 and 795 counts from both counters)
   * - U4
     - H = 8 left no count to spare at ff with worst passives, and the
       ring's mismatch raises the largest step by up to 14%.
     - limit cycle
     - H = (N0 >> 7) + 2 in the RTL, the model and the envelope bench's
       check.
     - logic bench cases limit_slow (a step of 1.6% of N0 at N0 near 1,100)
       and dead_slow (row logic_bench); the envelope bench, which stops if a
       count step needs more than H of its corner's N0 (tracked_envelope at
       tt, slow and fast); make envelope-mismatch (doc/envelope_mismatch.rst)
   * - U5
     - A pulse sized at tt reaches no decision at slow, so N0 is never
       learned.
     - pulsed mode does nothing at slow
     - The shortest pulse is 8.5 oscillator periods, the first edge coming
       about one period after RC_ON, stated at the slowest draw found at slow
       (730.7 kHz, the drawn oscillator).
     - logic bench cases pulse (the shortest pulse at 731 kHz learns N0 and
       then decides), pulsed and cut (row logic_bench); the oscillator
       bench's start figure (start_max_ns); the track_power bench's pulse_us
       and pulsed_power_mw
   * - U6
     - The tracked rows were judged only without mismatch, and the paper's
       worst case of the tracked clock does not close.
     - may miss the tracked rows with mismatch
     - The oscillator's drift with mismatch is held under its 0.6% budget
       at tt (U1), and a record of the envelope bench with mismatch is kept.
     - make envelope-mismatch, 10 draws at each of tt, slow and fast
       (doc/envelope_mismatch.rst: 30 of 30 draws met, tracked departure at
       most 1.23%, tracked clock within 1.78% of 800 MHz, at commit d3f8988)
   * - U7
     - CI's margin was about 7.5 CPU minutes on two cores, and the
       oscillator costs part of every whole-circuit run.
     - CI over its time
     - The copies are a few large devices rather than many units. Each
       bench's cost is measured again. Every drawn block is simulated from
       a reduced extraction, its units and fingers merged back and its
       wiring kept.
     - the README's cost table, from the runs of .ci/run on clean clones
       of d3f8988 (184.4 CPU minutes on a loaded host) and of 7390dec and
       f1267f6 with all five blocks drawn (193.4 and 190.1 on a quiet
       host), all over the plan's 180, so ci_cpu stands in signoff/pending; the rcosc bench at tt on
       the reduced and the whole extraction (46.9 and 73.0 CPU seconds,
       the same figures)
