Simulator settings
==================

Every bench runs with ``method=gear reltol=1e-4`` and a 10 ps step ceiling,
which ngspice takes from ``.tran 10p`` when no ceiling is given. A faster
setting is kept only if the same bench, run tight, shows that it moves no
printed figure by more than 0.05% of frequency or 0.3 MHz of step.

We take as the tight run ``method=trap reltol=1e-5`` with a 4 ps ceiling. The
same bench with ``method=gear reltol=1e-5`` and 4 ps agreed with it within
0.03% at every code, so both have converged.

First whole circuit, steps bench at tt
--------------------------------------

Schematic of the first whole circuit, with the reference and base units as
m-devices, ``signoff sim signoff/sanderling.toml steps --corner tt --samples
0`` with the setting changed in a copy. Wall times were taken with four to
seven runs sharing 8 cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - f0 (MHz)
     - f63 (MHz)
     - largest step
     - smallest step
     - wall time
   * - trap, 1e-5, 4 ps (tight)
     - 569.39
     - 1088.5
     - 12.780
     - 5.020
     - 13.4 min
   * - gear, 1e-5, 4 ps
     - 569.33
     - 1088.2
     - 12.777
     - 5.128
     - 14.2 min
   * - gear, 1e-4, 10 ps (in use)
     - 568.95
     - 1086.0
     - 12.758
     - 5.011
     - 7.1 min
   * - trap, 1e-4, 10 ps
     - 569.31
     - 1087.8
     - 12.776
     - 5.014
     - 6.3 min
   * - gear, 1e-4, 20 ps
     - 568.08
     - 1083.5
     - 12.761
     - 5.085
     - 6.5 min
   * - trap, 1e-4, 20 ps
     - 568.88
     - 1085.5
     - 12.762
     - 4.987
     - 4.8 min
   * - trap, 1e-4, 25 ps
     - 568.72
     - 1085.3
     - 12.721
     - 4.970
     - 4.8 min

The setting in use reads f63 0.23% low against the tight run. Gear's
numerical damping slows an oscillator, and the 10 ps ceiling is not small
enough to hide it. Trap at 10 ps is the only faster setting within 0.1%, and
it still misses the 0.05% bar at f63 (0.064%). Trap at 20 ps is within 0.05%
of the setting in use but 0.28% from the tight run, so it is not kept.

Drawn core, steps bench at tt
-----------------------------

The same comparison on the circuit as it stands, with the extracted ring and
the DAC's reduced extraction, ``signoff sim signoff/sanderling.toml steps
--corner tt --samples 0`` with the setting changed in a copy. Wall times were
taken with eight to nine runs sharing 8 cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - f0 (MHz)
     - f63 (MHz)
     - largest step
     - smallest step
     - worst code against tight
     - wall time
   * - trap, 1e-5, 4 ps (tight)
     - 761.67
     - 1267.0
     - 14.067
     - 4.510
     -
     - 30.7 min
   * - gear, 1e-4, 10 ps (in use)
     - 760.95
     - 1263.8
     - 13.745
     - 4.430
     - 0.27%
     - 17 min
   * - trap, 1e-4, 10 ps
     - 761.44
     - 1265.9
     - 13.996
     - 4.336
     - 0.11%
     - 14.8 min
   * - trap, 1e-4, 20 ps
     - 760.78
     - 1263.5
     - 13.386
     - 4.358
     - 0.30%
     - 11.0 min

No faster setting meets the bar, so none is kept, and the setting in use
stays although it reads up to 0.27% low itself. The largest step moves by up
to 0.7 MHz between settings because it is read 8 to 16 ns after a carry,
while the bias is still settling (see the design notes), so it is the figure
most sensitive to the integration.

One run per code
----------------

The steps bench now runs every code on its own from the chain's operating
point at that code and reads the frequency from 3 ns after the start to the
end of the run (see the design notes, Steps read before the bias settled). We
checked that reading against the same runs held for 40 ns and read from 20 to
40 ns, by which time the frequency moves by less than 0.01 MHz. The runs were
made on the drawn core before its last resizing, at tt with no mismatch, with
the setting in use: the deck of ``signoff sim signoff/sanderling.toml steps
--corner tt --samples 0`` with ``span=40n``, run by ngspice in a copy, and
each window read from those same runs.

.. list-table::
   :header-rows: 1

   * - Reading
     - f0 (MHz)
     - f63 (MHz)
     - largest step
     - smallest step
     - worst step against settled
   * - 20 to 40 ns (settled)
     - 760.04
     - 1266.25
     - 9.981
     - 6.488
     -
   * - 3 to 9 ns
     - 759.26
     - 1264.25
     - 9.920
     - 6.464
     - 0.173 MHz (code 39 to 40)
   * - 3 to 8 ns (in use)
     -
     -
     - 9.932
     - 6.412
     - 0.174 MHz (code 39 to 40)
   * - 3 to 7 ns
     -
     -
     - 9.932
     - 6.420
     - 0.187 MHz (code 51 to 52)

Every step stays within the 0.3 MHz bar. The frequencies read 0.10 to 0.18%
low, outside the 0.05% bar, so the steps bench prints only its steps, and no
row reads a frequency from it. The frequencies against code in
doc/frequency_vs_code.png carry that offset. The 40 ns runs took 20.4 CPU
minutes, and a 9 ns run 4.9 minutes.

A second check compares two runs of different length on the resized core
(``signoff sim signoff/sanderling.toml steps --corner slow --samples 0`` with
``span=9n`` and with ``span=7n``, each read from 3 ns to its end). Their steps
differ by up to 0.36 MHz at slow and 0.28 MHz at tt. Read over 3 to 7 and 3 to
9 ns, the same 40 ns runs differ by up to 0.23 MHz at a step, so most of that
spread comes from reading only two to five periods. It is why the bench runs
for 8 ns and not 7.

Shorter calibrate runs
----------------------

The calibrate bench now ends at 2.32 us, about 100 ns after DONE, where it
ended at 2.5 us and then 2.4 us. At tt on the resized core the run to 2.4 us
(``signoff sim signoff/sanderling.toml calibrate --corner tt --samples 0``)
and the CI run to 2.32 us gave 794.850 and 794.839 MHz, a duty cycle of
51.346% in both, and 0.54835 and 0.54862 mW, within 0.05% of each other. The
code, the done time and the code changes after DONE were the same.

Trim points
-----------

The supply and temperature benches first ran every trim point for 12 ns from
its operating point and read it from 4 ns, like the steps bench. Unlike the
steps bench they print frequencies, and those read 0.07 to 0.10% low against
the 160 ns runs read over their last 50 ns that the benches used before. So
each point now runs for 40 ns and is read from 20 ns. The six points below
were run by ngspice in copies of the CI run's supply (slow) and temperature
(tt) decks, at the codes that those benches found.

.. list-table::
   :header-rows: 1

   * - Point
     - 160 ns, last 50 ns (MHz)
     - 12 ns from 4 ns
     - 40 ns from 20 ns (in use)
   * - tt, code 14, -20 C
     - 780.156
     - 779.496 (-0.085%)
     - 780.132 (-0.003%)
   * - tt, code 14, 27 C
     - 794.925
     - 794.171 (-0.095%)
     - 794.859 (-0.008%)
   * - tt, code 14, 85 C
     - 810.221
     - 809.446 (-0.096%)
     - 810.005 (-0.027%)
   * - slow, code 26, 1.14 V
     - 775.990
     - 775.337 (-0.084%)
     - 775.966 (-0.003%)
   * - slow, code 26, 1.20 V
     - 799.608
     - 798.900 (-0.089%)
     - 799.583 (-0.003%)
   * - slow, code 26, 1.26 V
     - 818.623
     - 818.069 (-0.068%)
     - 818.596 (-0.003%)

The span and drift moved little either way (5.332%, 5.349% and 5.332% at
slow; 1.924%, 1.923% and 1.906% at tt), but the printed frequencies and the
search's decisions need the settled reading.

Model table points
------------------

The model's ring table runs the chain at nine codes, each from its operating
point like a trim point. Its points run for 20 ns and are read from 10 ns,
half the trim points' cost. At tt we ran the model bench
(``signoff sim signoff/sanderling.toml model --corner tt --samples 0``) once
with 40 ns points read from 20 ns and once with the 20 ns points in use. The
20 ns runs read the same as the first 20 ns of the longer runs, and at most
0.011% below their reading from 20 ns, a tenth of the model's 0.15% table
budget. The model's code (14) and frequency (795.06 and 794.99 MHz) did not
move beyond that.

.. list-table::
   :header-rows: 1

   * - Code
     - 40 ns from 20 ns (MHz)
     - 20 ns from 10 ns (in use)
   * - 0
     - 666.513
     - 666.443 (-0.011%)
   * - 8
     - 741.061
     - 741.001 (-0.008%)
   * - 16
     - 811.983
     - 811.912 (-0.009%)
   * - 24
     - 879.313
     - 879.251 (-0.007%)
   * - 32
     - 943.912
     - 943.861 (-0.005%)
   * - 40
     - 1005.453
     - 1005.388 (-0.006%)
   * - 48
     - 1064.681
     - 1064.631 (-0.005%)
   * - 56
     - 1121.629
     - 1121.577 (-0.005%)
   * - 63
     - 1169.978
     - 1169.944 (-0.003%)

Reference oscillator's step ceiling
-----------------------------------

The oscillator's bench (``python3 -m sanderling.rcosc``, nine runs a corner)
runs each point with a 1 ns step ceiling. Against a 20 ps ceiling on the same
deck at tt, 1.20 V and 27 C, the frequency moved by 0.013% (951.086 against
950.958 kHz) and the bench's drift figure by 0.0003 points. A 2 ns ceiling
moved the frequency by 0.017%, and a 5 ns ceiling scattered the period by
0.4% from run to run, so 1 ns is kept. The envelope bench reads the
oscillator with the same setting, and its chain runs use the model's table
setting above.
