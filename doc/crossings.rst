Crossings
=========

The sign-off corners are tt, slow (ss, 1.08 V, -20 C, passives worst) and fast (ff, 1.32 V, 85 C,
passives best). The supply and temperature ranges also allow slow transistors at high supply and
temperature and fast ones at low supply, and the passives need not follow the transistors. We run
the calibrate bench and the shortest bench of each block (startup, steps) at these crossings
outside CI, since the calibrate bench alone costs about 28 CPU minutes a run.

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
every bench at every crossing, one run at a time (``CROSSING_JOBS=2`` allows two), and one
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

The calibrate bench has not been run at any crossing.

startup
^^^^^^^

===========  ===========  ===========  ==========  ================  =================
Figure       ss_high_hot  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
===========  ===========  ===========  ==========  ================  =================
start_ns     67.711       not run      not run     not run           not run
exit status  0            not run      not run     not run           not run
===========  ===========  ===========  ==========  ================  =================

====================================================================  ===========================  ===========  ==========  ================  =================
Row                                                                   ss_high_hot                  ff_low_cold  ff_low_hot  ss_best_passives  ff_worst_passives
====================================================================  ===========================  ===========  ==========  ================  =================
Oscillation at full swing after enable, lowest code (at most 200 ns)  67.711 met on the schematic  not run      not run     not run           not run
====================================================================  ===========================  ===========  ==========  ================  =================

steps
^^^^^

The steps bench has not been run at any crossing.

Failures
--------

No row was missed and no run failed in the runs that were made.

Runs
----

These runs were made::

    signoff sim bench/crossings.toml startup --corner ss_high_hot --samples 0 -j 1 --out build/crossings/startup.ss_high_hot

These runs were not made, and their cells above read 'not run':

- calibrate at ss_high_hot
- calibrate at ff_low_cold
- calibrate at ff_low_hot
- calibrate at ss_best_passives
- calibrate at ff_worst_passives
- startup at ff_low_cold
- startup at ff_low_hot
- startup at ss_best_passives
- startup at ff_worst_passives
- steps at ss_high_hot
- steps at ff_low_cold
- steps at ff_low_hot
- steps at ss_best_passives
- steps at ff_worst_passives
