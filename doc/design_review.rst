Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan, working concrete cases through it and recomputing
its budgets. A second reading of the plan later added case S1. The table keeps
each failing case, its severity, the fix, and the test or run that now covers
it. "Not built" means that the covering part does not exist yet and stands on
the pending list.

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
       tests/test_cal_cosim.py. The logic bench case that holds reset low
       from time 0 is not built.
   * - R2
     - vlnggen puts d_cosim port index 0 on a vector's most significant bit,
       so a wrong order reverses the code silently.
     - reverses the trim code
     - The order is fixed in the wrapper and written beside the instance.
     - clock_tt and clock; the planted fault reversed_code_order, which
       clock_tt catches; tests/test_cal_cosim.py, whose target code 26 reads
       differently reversed.
   * - R3
     - With f following the DAC current, a step under one count (6.25 MHz)
       lets two codes share the count's phase band, and a rounding model
       lands two codes off.
     - likely misses model_code
     - The sizing bounds the step at every landing code (6.25 to 12 MHz),
       with the ring's fitted current exponent. The model is to decide at
       128.5 counts.
     - the robust program's constraint check (infeasible, see the pending
       list); steps bench. The model is not built.
   * - R4
     - Adding bit steps in frequency misses the bend of f(I) by up to 1.4%.
     - likely misses the model rows
     - The model applies the ring's f(I) to superposed bit currents.
     - not built (model)
   * - R5
     - The logic timed at 1.25 ns fails slow Liberty with derate.
     - likely misses flow_slack_slow
     - f(32) at the fastest point is kept under 1.15 GHz and the logic is
       constrained at 1.7 ns.
     - the sizing's f(32) constraint; calibrate at the fast corner. The flow
       is not built.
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
     - tests/test_sizing.py bracket run (fast side misses, listed)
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
     - project rows first_trial_near_target and
       clock_first_trial_near_target (IREF at 0.855 x 20 uA, tt)
