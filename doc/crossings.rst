Crossings
=========

The sign-off corners are tt, slow (ss, 1.08 V, -20 C, passives worst) and fast (ff, 1.32 V, 85 C,
passives best). The supply and temperature ranges also allow slow transistors at high supply and
temperature and fast ones at low supply, and the passives need not follow the transistors. We run
the calibrate bench and the shortest bench of each block (startup, steps) at these crossings
outside CI, since the calibrate bench alone costs about 20 CPU minutes a run.

=================  ===  =======  ===============  =====================
Crossing           MOS  VDD (V)  Temperature (C)  Resistors, capacitors
=================  ===  =======  ===============  =====================
ss_high_hot        ss   1.32     85               wcs
ff_low_cold        ff   1.08     -20              bcs
ff_low_hot         ff   1.08     85               bcs
ss_best_passives   ss   1.08     -20              bcs
ff_worst_passives  ff   1.32     85               wcs
=================  ===  =======  ===============  =====================

Every run is one nominal sample (rows with mismatch samples are left out) on one core.
The crossing corners are kept in ``bench/crossings.toml``, which includes the sign-off configuration
and adds its corners. It lies outside signoff/, so CI never runs it. ``make crossings`` runs
every bench at every crossing, one run at a time (``CROSSING_JOBS=5`` allows five), and one
bench at one crossing is run by::

    python3 -m sanderling.crossings --bench startup --corner ss_high_hot

Each run is one command of the form::

    signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH.CROSSING

and ``python3 -m sanderling.crossings --write-only`` rewrites this note from the runs kept in build/crossings/.

The figures below are those that the benches printed. The status words are signoff's own, and
they say whether a figure comes from the schematic or from an extracted layout.

Results
-------

calibrate
^^^^^^^^^

====================  ===========  ===========  ==========  ================  =================
Figure                ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
====================  ===========  ===========  ==========  ================  =================
untrimmed_mhz         903.04       984.32       1031.8      780.18            996.02
done_rises            1            1            1           1                 1
done_us               2.1932       2.1931       2.194       2.1934            2.1928
code_changes          0            0            0           0                 0
code                  19           11           7           35                13
freq_mhz              799.88       804.97       801.2       797.82            799.08
duty_pct              51.41        50.849       51.265      49.318            51.914
power_mw              0.6515       0.46401      0.46818     0.46835           0.69513
model_code            19           10           7           35                13
model_freq_mhz        799.84       795.75       801.18      797.9             799.17
model_count_sigma     0.13826      0.13499      0.14234     0.13428           0.13504
model_code_error      0            1            0           0                 0
model_freq_error_pct  0.005064     0.0099202    0.0024314   0.0099198         0.011875
exit status           0            0            0           0                 0
====================  ===========  ===========  ==========  ================  =================

===================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================
Row                                                                                  ss_high_hot                                 ff_low_cold                                 ff_low_hot                                  ss_best_passives                            ff_worst_passives
===================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================
Calibrated frequency, whole circuit, typical corner (at least 776, at most 824 MHz)  799.88 met on the schematic                 804.97 met on the schematic                 801.2 met on the schematic                  797.82 met on the schematic                 799.08 met on the schematic
Calibrated frequency, whole circuit, every corner (at least 776, at most 824 MHz)    799.88 met on the schematic                 804.97 met on the schematic                 801.2 met on the schematic                  797.82 met on the schematic                 799.08 met on the schematic
Done after reset release (at most 3 us)                                              2.1932 met on the schematic                 2.1931 met on the schematic                 2.194 met on the schematic                  2.1934 met on the schematic                 2.1928 met on the schematic
Rising edges of done after reset release (at least 1, at most 1 )                    1 met on the schematic                      1 met on the schematic                      1 met on the schematic                      1 met on the schematic                      1 met on the schematic
Code changes after done, reference stopped (at most 0 )                              0 met on the schematic                      0 met on the schematic                      0 met on the schematic                      0 met on the schematic                      0 met on the schematic
Output duty cycle into 50 fF (at least 45, at most 55 %)                             51.41 met on the schematic                  50.849 met on the schematic                 51.265 met on the schematic                 49.318 met on the schematic                 51.914 met on the schematic
Supply power after calibration (at most 0.8 mW)                                      0.6515 met on the schematic                 0.46401 met on the schematic                0.46818 met on the schematic                0.46835 met on the schematic                0.69513 met on the schematic
Frequency at code 32, the first trial, before trim (no limit MHz)                    903.04 measured on the schematic (stretch)  984.32 measured on the schematic (stretch)  1031.8 measured on the schematic (stretch)  780.18 measured on the schematic (stretch)  996.02 measured on the schematic (stretch)
Model's final code against the transistor run's (at most 1 codes)                    0 met on the schematic                      1 met on the schematic                      0 met on the schematic                      0 met on the schematic                      0 met on the schematic
Model's frequency at the transistor run's code (at most 1 %)                         0.005064 met on the schematic               0.0099202 met on the schematic              0.0024314 met on the schematic              0.0099198 met on the schematic              0.011875 met on the schematic
===================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================

startup
^^^^^^^

===========  ===========  ===========  ==========  ================  =================
Figure       ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
===========  ===========  ===========  ==========  ================  =================
start_ns     40.878       30.262       40.261      29.17             44.645
exit status  0            0            0           0                 0
===========  ===========  ===========  ==========  ================  =================

====================================================================  ===========================  ===========================  ===========================  ==========================  ===========================
Row                                                                   ss_high_hot                  ff_low_cold                  ff_low_hot                   ss_best_passives            ff_worst_passives
====================================================================  ===========================  ===========================  ===========================  ==========================  ===========================
Oscillation at full swing after enable, lowest code (at most 200 ns)  40.878 met on the schematic  30.262 met on the schematic  40.261 met on the schematic  29.17 met on the schematic  44.645 met on the schematic
====================================================================  ===========================  ===========================  ===========================  ==========================  ===========================

steps
^^^^^

============  ===========  ===========  ==========  ================  =================
Figure        ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
============  ===========  ===========  ==========  ================  =================
max_step_mhz  9.3193       10.081       10.596      7.6724            11.413
min_step_mhz  6.5761       6.8059       7.1336      4.6919            8.7264
exit status   0            0            0           0                 0
============  ===========  ===========  ==========  ================  =================

===============================================================================  ===========================  ===========================  ===========================  ===========================  ===========================
Row                                                                              ss_high_hot                  ff_low_cold                  ff_low_hot                   ss_best_passives             ff_worst_passives
===============================================================================  ===========================  ===========================  ===========================  ===========================  ===========================
Smallest step between adjacent codes, every corner (at least 0 MHz)              6.5761 met on the schematic  6.8059 met on the schematic  7.1336 met on the schematic  4.6919 met on the schematic  8.7264 met on the schematic
Largest step between adjacent codes, every corner, no mismatch (at most 16 MHz)  9.3193 met on the schematic  10.081 met on the schematic  10.596 met on the schematic  7.6724 met on the schematic  11.413 met on the schematic
===============================================================================  ===========================  ===========================  ===========================  ===========================  ===========================

Failures
--------

No row was missed and no run failed in the runs that were made.

Runs
----

These runs were made::

    signoff sim bench/crossings.toml calibrate --corner ss_high_hot --samples 0 -j 1 --out build/crossings/calibrate.ss_high_hot
    signoff sim bench/crossings.toml calibrate --corner ff_low_cold --samples 0 -j 1 --out build/crossings/calibrate.ff_low_cold
    signoff sim bench/crossings.toml calibrate --corner ff_low_hot --samples 0 -j 1 --out build/crossings/calibrate.ff_low_hot
    signoff sim bench/crossings.toml calibrate --corner ss_best_passives --samples 0 -j 1 --out build/crossings/calibrate.ss_best_passives
    signoff sim bench/crossings.toml calibrate --corner ff_worst_passives --samples 0 -j 1 --out build/crossings/calibrate.ff_worst_passives
    signoff sim bench/crossings.toml startup --corner ss_high_hot --samples 0 -j 1 --out build/crossings/startup.ss_high_hot
    signoff sim bench/crossings.toml startup --corner ff_low_cold --samples 0 -j 1 --out build/crossings/startup.ff_low_cold
    signoff sim bench/crossings.toml startup --corner ff_low_hot --samples 0 -j 1 --out build/crossings/startup.ff_low_hot
    signoff sim bench/crossings.toml startup --corner ss_best_passives --samples 0 -j 1 --out build/crossings/startup.ss_best_passives
    signoff sim bench/crossings.toml startup --corner ff_worst_passives --samples 0 -j 1 --out build/crossings/startup.ff_worst_passives
    signoff sim bench/crossings.toml steps --corner ss_high_hot --samples 0 -j 1 --out build/crossings/steps.ss_high_hot
    signoff sim bench/crossings.toml steps --corner ff_low_cold --samples 0 -j 1 --out build/crossings/steps.ff_low_cold
    signoff sim bench/crossings.toml steps --corner ff_low_hot --samples 0 -j 1 --out build/crossings/steps.ff_low_hot
    signoff sim bench/crossings.toml steps --corner ss_best_passives --samples 0 -j 1 --out build/crossings/steps.ss_best_passives
    signoff sim bench/crossings.toml steps --corner ff_worst_passives --samples 0 -j 1 --out build/crossings/steps.ff_worst_passives
