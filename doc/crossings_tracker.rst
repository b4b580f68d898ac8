Crossings of the drift tracker
==============================

The drift tracker's benches at the crossings of the clock's crossing note: the reference
oscillator's own bench (rcosc) and the envelope bench, which trims the chain at 1.20 V and 27 C
and runs it and the oscillator at every supply and temperature end. Both set their own supply
and temperature, so of each crossing they take the process and the passives.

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
and adds its corners. It lies outside signoff/, so CI never runs it. ``make crossings-tracker`` runs
every bench at every crossing, one run at a time (``CROSSING_JOBS=5`` allows five), and one
bench at one crossing is run by::

    python3 -m sanderling.crossings --tracker --bench rcosc --corner ss_high_hot

Each run is one command of the form::

    signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH.CROSSING

and ``python3 -m sanderling.crossings --tracker --write-only`` rewrites this note from the runs kept in build/crossings/.

The figures below are those that the benches printed. The status words are signoff's own, and
they say whether a figure comes from the schematic or from an extracted layout.

Results
-------

rcosc
^^^^^

================  ===========  ===========  ==========  ================  =================
Figure            ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
================  ===========  ===========  ==========  ================  =================
freq_khz          798.33       1151.5       1151.5      1143.7            806.47
drift_pct         0.2854       0.34802      0.34802     0.39055           0.4831
drift_supply_v    1.32         1.32         1.32        1.08              1.32
drift_temp_c      -20          -20          -20         85                85
freq_120_27_khz   798.33       1151.5       1151.5      1143.7            806.47
freq_108_27_khz   799.43       1154.2       1154.2      1145.2            808.82
freq_132_27_khz   797.16       1149.4       1149.4      1142.3            804.46
freq_120_m20_khz  796.91       1149         1149        1140.8            806.25
freq_120_85_khz   798.8        1151.9       1151.9      1146.1            804.66
freq_108_m20_khz  797.73       1151.2       1151.2      1141.8            808.37
freq_108_85_khz   800.33       1155         1155        1148.2            807.3
freq_132_m20_khz  796.05       1147.5       1147.5      1139.7            804.46
freq_132_85_khz   797.33       1149.4       1149.4      1144.3            802.57
freq_min_khz      796.05       1147.5       1147.5      1139.7            802.57
freq_max_khz      800.33       1155         1155        1148.2            808.82
start_ns          626.74       433.91       433.91      437.3             620.14
supply_ua         26.892       28.246       28.246      27.033            27.973
off_ua            0.00081873   0.021632     0.021632    0.00081872        0.021632
irefg_kick_mv     0.20233      0.22987      0.22987     0.16244           0.28503
delay_ns          8.8765       8.4827       8.4827      8.3516            9.0442
start_max_ns      628.59       435.84       435.84      438.94            622.95
cpu_s             28.695       32.077       32.312      31.763            29.711
exit status       0            0            0           0                 0
================  ===========  ===========  ==========  ================  =================

==========================================================================================================================  ===========================  ============================  ============================  ============================  ===========================
Row                                                                                                                         ss_high_hot                  ff_low_cold                   ff_low_hot                    ss_best_passives              ff_worst_passives
==========================================================================================================================  ===========================  ============================  ============================  ============================  ===========================
Reference oscillator's largest departure over 1.08 to 1.32 V and -20 to 85 C from its 1.20 V, 27 C frequency (at most 1 %)  0.2854 met on the schematic  0.34802 met on the schematic  0.34802 met on the schematic  0.39055 met on the schematic  0.4831 met on the schematic
==========================================================================================================================  ===========================  ============================  ============================  ============================  ===========================

envelope
^^^^^^^^

=====================  ===========  ===========  ==========  ================  =================
Figure                 ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
=====================  ===========  ===========  ==========  ================  =================
code                   24           9            9           24                9
trim_mhz               800.54       795.72       795.72      797.84            797.9
rc_khz                 798.33       1151.5       1151.5      1143.7            806.47
n0                     1002.8       691.03       691.03      697.59            989.37
f_frozen_108_27_mhz    752.35       803.92       803.92      748.77            806.58
rc_108_27_khz          799.43       1154.2       1154.2      1145.2            808.82
code_108_27            31           9            9           31                8
model_code_108_27      31           9            9           31                8
f_tracked_108_27_mhz   795.85       803.92       803.92      791.75            796.91
f_frozen_132_27_mhz    827.63       762.22       762.22      825.31            763.85
rc_132_27_khz          797.16       1149.4       1149.4      1142.3            804.46
code_132_27            21           12           12          21                12
model_code_132_27      20           12           12          21                12
f_tracked_132_27_mhz   804.01       794.22       794.22      801.77            795.96
f_frozen_120_m20_mhz   785.1        789.01       789.01      782.89            791.06
rc_120_m20_khz         796.91       1149         1149        1140.8            806.25
code_120_m20           26           9            9           25                10
model_code_120_m20     26           9            9           25                10
f_tracked_120_m20_mhz  799.51       789.01       789.01      790.1             801.18
f_frozen_120_85_mhz    820.91       798.3        798.3       817.34            800.61
rc_120_85_khz          798.8        1151.9       1151.9      1146.1            804.66
code_120_85            22           9            9           22                9
model_code_120_85      22           9            9           22                9
f_tracked_120_85_mhz   806.4        798.3        798.3       803               800.61
f_frozen_108_m20_mhz   734.01       786.38       786.38      731.07            788.74
rc_108_m20_khz         797.73       1151.2       1151.2      1141.8            808.37
code_108_m20           34           10           10          34                10
model_code_108_m20     34           10           10          33                10
f_tracked_108_m20_mhz  795.38       795.66       795.66      791.92            798.03
f_frozen_108_85_mhz    778.12       820.68       820.68      773.5             823.84
rc_108_85_khz          800.33       1155         1155        1148.2            807.3
code_108_85            27           7            7           27                7
model_code_108_85      27           7            7           27                7
f_tracked_108_85_mhz   797.29       801.1        801.1       792.36            804.12
f_frozen_132_m20_mhz   817.11       764.92       764.92      815.02            766.59
rc_132_m20_khz         796.05       1147.5       1147.5      1139.7            804.46
code_132_m20           22           11           11          22                12
model_code_132_m20     22           12           12          22                12
f_tracked_132_m20_mhz  801.67       786.09       786.09      799.55            798.23
f_frozen_132_85_mhz    840.12       753.82       753.82      837.31            755.4
rc_132_85_khz          797.33       1149.4       1149.4      1144.3            802.57
code_132_85            19           12           12          20                13
model_code_132_85      19           13           13          19                13
f_tracked_132_85_mhz   799.78       786.37       786.37      805.33            798.96
frozen_pct             8.3103       5.2655       5.2655      8.3695            5.3261
tracked_pct            0.73216      1.2096       1.2096      0.97036           0.77904
tracked_clock_pct      0.80041      1.7383       1.7383      1.2376            0.51433
model_code_error       1            1            1           1                 1
model_freq_error_pct   0.54556      0.5636       0.5636      0.54374           0.56307
hysteresis_needed      7            6            6           5                 8
runs                   39           31           31          37                32
rcosc_runs             9            9            9           9                 9
cpu_s                  303.69       271.07       275.14      290.74            271.43
exit status            0            0            0           0                 0
=====================  ===========  ===========  ==========  ================  =================

==================================================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================
Row                                                                                                                 ss_high_hot                                 ff_low_cold                                 ff_low_hot                                  ss_best_passives                            ff_worst_passives
==================================================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================
Clock's largest departure from its 1.20 V, 27 C trim over 1.08 to 1.32 V and -20 to 85 C, code frozen (no limit %)  8.3103 measured on the schematic (stretch)  5.2655 measured on the schematic (stretch)  5.2655 measured on the schematic (stretch)  8.3695 measured on the schematic (stretch)  5.3261 measured on the schematic (stretch)
Tracker's steady-state departure from the trimmed frequency over 1.08 to 1.32 V and -20 to 85 C (at most 2 %)       0.73216 met on the schematic                1.2096 met on the schematic                 1.2096 met on the schematic                 0.97036 met on the schematic                0.77904 met on the schematic
Worst distance of the tracked frequency from 800 MHz, calibration error included (at most 3 %)                      0.80041 met on the schematic                1.7383 met on the schematic                 1.7383 met on the schematic                 1.2376 met on the schematic                 0.51433 met on the schematic
Model's tracked code against the block runs' at every envelope point (at most 1 codes)                              1 met on the schematic                      1 met on the schematic                      1 met on the schematic                      1 met on the schematic                      1 met on the schematic
==================================================================================================================  ==========================================  ==========================================  ==========================================  ==========================================  ==========================================

Failures
--------

No row was missed and no run failed in the runs that were made.

Runs
----

These runs were made::

    signoff sim bench/crossings.toml rcosc --corner ss_high_hot --samples 0 -j 1 --out build/crossings/rcosc.ss_high_hot
    signoff sim bench/crossings.toml rcosc --corner ff_low_cold --samples 0 -j 1 --out build/crossings/rcosc.ff_low_cold
    signoff sim bench/crossings.toml rcosc --corner ff_low_hot --samples 0 -j 1 --out build/crossings/rcosc.ff_low_hot
    signoff sim bench/crossings.toml rcosc --corner ss_best_passives --samples 0 -j 1 --out build/crossings/rcosc.ss_best_passives
    signoff sim bench/crossings.toml rcosc --corner ff_worst_passives --samples 0 -j 1 --out build/crossings/rcosc.ff_worst_passives
    signoff sim bench/crossings.toml envelope --corner ss_high_hot --samples 0 -j 1 --out build/crossings/envelope.ss_high_hot
    signoff sim bench/crossings.toml envelope --corner ff_low_cold --samples 0 -j 1 --out build/crossings/envelope.ff_low_cold
    signoff sim bench/crossings.toml envelope --corner ff_low_hot --samples 0 -j 1 --out build/crossings/envelope.ff_low_hot
    signoff sim bench/crossings.toml envelope --corner ss_best_passives --samples 0 -j 1 --out build/crossings/envelope.ss_best_passives
    signoff sim bench/crossings.toml envelope --corner ff_worst_passives --samples 0 -j 1 --out build/crossings/envelope.ff_worst_passives
