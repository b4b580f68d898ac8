Design notes
============

Each entry is a failure met while the first whole circuit was brought up, with
its cause and the fix that was kept.

Whole-circuit transient too slow
--------------------------------

The first calibrate run at tt had not reached 1 us of simulated time after 25
minutes. A profile of the first 200 ns showed 4 ms of device evaluation per
Newton iteration, about 6 us for each of 666 transistors, and 75% of them were
in the DAC, whose units were self-cascoded pairs (495 transistors).

Fix: one long NMOS a unit (2u/2u), 119 units in all, the enable moved from
every bit to the common output and dump nodes, and the code and done pins
driven by the logic's own kit buffers instead of a second row of buffers.

Mirror ratio doubled by wide PMOS fingers
------------------------------------------

With a 24u PMOS diode feeding 12u starvers, the starvers carried the whole DAC
current instead of half of it. The first reading blamed DIBL. The kit's PMOS
model in fact loses current per micron on single fingers wider than about 12
um (24u carries no more than 12u), which the sizing's mirror runs showed.

Fix: no finger is wider than 10 um, and the mirror's widths are matched at tt
against starver-sized diodes by the sizing (ratio 1.94 to 1.98 at tt).

Ring only partly starved
------------------------

The architecture's rule that every landing code carries 67 to 128 units
assumes that frequency follows the starving current. This ring follows about
the 0.5 to 0.7 power of it at 800 MHz, because the switching pair's own delay
is a large part of each stage delay at this speed. With that exponent the
step window and the corner spread cannot both be met, and the robust program
was infeasible.

The same cause turns the supply dependence around. At a fixed starving
current the ring speeds up with supply (750.8, 797.2 and 837.2 MHz at 1.14,
1.20 and 1.26 V, slow corner, supply bench), where a fully starved ring would
slow down. The slow corner is therefore the slowest point, and the trim at ff,
85 C and 1.20 V lands at a lower code than tt (14 against 21).

Fix: the program models the step with the fitted exponent. The first cut
accepts steps below 6.25 MHz at the slow corner (see the pending list).

Ellipsoid built from mismatch
-----------------------------

The first robust program took threshold, length and width spreads from the
kit's mismatch library. Those are local and small, so the ellipsoid's extreme
frequencies did not reach the ss and ff corners.

Fix: the ellipsoid takes the kit's global statistical spreads.

Mirror latched at zero current
------------------------------

The first mirror took its cascode bias current from VBN, so with no current
in the starvers it had no bias and stayed off.

Fix: the cascode gates are biased by their own rppd branches, cut while EN is
low, with the resistors holding the gates so that the cascodes conduct as soon
as EN rises.

Bias lines moved by the ring
----------------------------

Without filter capacitance on VBP and VBN, the starvers' gate kicks moved the
bias lines by enough to put the ring frequency off by up to three times in
the sizing sweeps.

Fix: 0.9 pF cap_cmim filters on both lines.

Verilated library built silently broken
---------------------------------------

``ngspice vlnggen`` names its library after a source ending in .v, so from .sv
sources it writes a bare ``.so``, and ngspice exits 0 even when Verilator
fails.

Fix: the make rule renames ``.so`` to the library's own name (now ``sanderling_logic_cosim.so``), and the
rename fails when Verilator did.

XSPICE defaults
---------------

d_cosim adds 1 ns to every output unless its model sets ``delay``, and ngspice
drops trtol to 1 whenever XSPICE parts are present, which made the logic test
1.7 times slower.

Fix: ``delay=10p`` on the model line and ``xtrtol=7`` in the simulator
options.

First jitter estimate
---------------------

The first estimate took the stage current at its trip point with input and
output tied, 12 uA, where both switches are only half on. The charging current
of a real edge is the starver current, about 45 uA at code 32.

Fix: the output is held at the trip point with the input at a rail, once for
each edge, and each edge's own current and noise are used.

Model path in a cell file
-------------------------

The sign-off tool substitutes ``$ROOT`` in a deck and in what the deck
includes, but copies cell files as they are, so the d_cosim model line with
its library path cannot sit in the logic's cell.

Fix: the model line is in the top level, which the decks include.

First trial placed just outside its band
----------------------------------------

The row that runs a calibration with its first trial between 810 and 840 MHz
first scaled IREF to 0.89, expecting f(32) to follow the current to about the
0.6 power. The run gave 840.9 MHz, so the code-32 frequency follows IREF only
to the 0.46 power here (887.6 MHz at full IREF, calibrate at tt). The
calibration itself landed at 801.4 MHz, code 27.

Fix: IREF at 0.855, which puts f(32) at 825.2 MHz, in the middle of the band.
The calibration then lands at 801.9 MHz, code 29 (calibrate at tt, run with
``signoff sim signoff/sanderling.toml calibrate --corner tt --at
iref_scale=0.855``).

Whole-circuit runs stopped by the run time-out
----------------------------------------------

In the first complete sign-off run the calibrate runs at tt and fast were
ended after 30 minutes of wall time, the tool's default, with 8 runs sharing
8 cores, so they left no waveform.

Fix: the calibrate bench allows 90 minutes and the steps bench 60, and the
calibrate stop time was cut from 3.2 us to 2.5 us, which still leaves 200 ns
after DONE at every corner.

Repeated time points in the waveform
------------------------------------

The slow calibrate run was refused by the waveform reader because two time
points were equal. ngspice writes two points at a breakpoint, and eight digits
of wrdata can make two close points equal.

Fix: a repeated time keeps its last point, and time that runs backwards still
fails (tests/test_post.py).

Steps measured over too few cycles
----------------------------------

With 14 ns a code and a 7 ns window, the low codes (below about 700 MHz) held
fewer than the five edges that the measurement asked for, so those codes had
no frequency and the bench failed.

Fix: 16 ns a code, the last 8 ns of each measured, and three edges are enough.

Kit cells missing from the trim commands
----------------------------------------

The supply and temperature commands build their own decks from the tool's
netlist, which held only the listed blocks, so the kit buffers and the
divider flop were undefined and ngspice stopped.

Fix: the two benches list sg13g2_buf_1 and sg13g2_dfrbp_1 among their cells.

DONE raced the last code bit
----------------------------

DONE was set on the same divided-clock edge as the last decision. When that
decision cleared B0 (every even final code), CODE0 fell a few picoseconds
after DONE rose, so a host that latches the code on DONE could take the wrong
code. The three CI corners happened to land on odd codes.

Fix: the last decision moves the search to FINISH, and FINISH raises DONE one
divided cycle later. The logic bench (row logic_bench) runs the logic in
Verilator to every final code from 0 to 63 and checks that the code is still
for at least one divided cycle before DONE and that nothing moves after it.
The old logic is kept as the planted fault done_with_last_write, on which the
bench reports 45 failures: the 32 even codes, the case that holds reset low
from time 0 (code 14) and 12 of the cases with a realistic step.

First count after a 32-unit step
--------------------------------

The settle bench sets B5 at the end of the settle wait and compares the mean
frequency over the first counting window with the settled frequency. At tt the
first window read 0.60 MHz low (887.05 against 887.64 MHz). The ring reaches
878 MHz 20 to 40 ns after the step and is within 0.5 MHz only after 60 ns, so
the error is the mirror's settling after a large current step, not a kick on
the DAC's gate line, which stays within 20 uV.

Fix: none needed for the calibration, since a low first count can only keep
bit 5 and land on code 32 itself. The row first_trial_settling holds the
error within 1 MHz.

Carries slowed by the drawn DAC's wiring
----------------------------------------

With the extracted DAC in place of the schematic, the steps bench at tt
read the step from code 31 to 32 as 1.73 MHz instead of 7.63 MHz, although the
DAC's DC currents did not change. A run of that one carry showed the frequency
dipping 13 MHz below its settled value and still 7.3 MHz low 8 to 16 ns after
the carry, where the schematic was 3.1 MHz low. The drawn bit lines carry 30 to
205 fF (d5 the most) where the schematic assumed none, and the dump node sat
68 mV above the output node, so every bit switched onto the output brought its
line's charge with it.

Fix: a PMOS diode like the mirror's input now loads the dump node, so both
sides of the steering switches sit within a few tens of millivolts. The rest
of the lag is the mirror's own settling (see the next note).

Bias filters slower than a code
-------------------------------

Even on the schematic the ring was 3.1 MHz short of its new frequency 8 to 16
ns after a one-unit step, the window in which the steps bench measures, and
needed about 40 ns to come within 0.05 MHz. The 0.9 pF filters on VBP and VBN
and the 2.7 kohm feed of VBP set poles near 2.5 ns each, and in cascade they
settle much more slowly than either alone. With 0.3 pF filters and a 1.1 kohm
feed the same step is 0.46 MHz short in that window and the settled frequency
moves by 0.06 MHz.

Layout rule misses in the first drawings
----------------------------------------

The first drawings failed the kit's DRC deck on Metal2 minimum area (a single
IOUT track and a short dl jog), Metal1 minimum area and notches at the ring's
via landings, Metal1 space at the hold's gate contact, and an NWell notch that
the kit also reports as a buried-layer notch.

Fix: tracks at least 0.8 um past their first via, landings sized from the
room between strips, the hold's landing placed from the strip edge, and the
ring's NWell carried to the tie's NWell edge. Both blocks now have zero DRC
errors.

Ring nodes loaded by their neighbours
-------------------------------------

The first ring drawing put the node tracks 0.42 um apart, so consecutive nodes
coupled 2.1 to 2.5 fF and each node carried 5.7 to 6.4 fF. The ring bench
gave 695.4 MHz at slow, only 3.6% above the bracket's floor.

Fix: a wider track pitch, the input riser moved away from the output strip,
and the tracks ordered so that neighbours carry nodes two stages apart. The
nodes now carry 3.4 to 4.8 fF.

Parallel fault builds raced in the kit's PCell library
------------------------------------------------------

The first CI run on the drawn core failed both DAC faults in their builds.
The kit's PCell library writes preprocessed modules under fixed names in the
temporary folder and deletes them, so two layout builds at once removed each
other's files.

Fix: the drawing (now layout/common.py) loads the library with a private temporary folder. The
layout fault is built by make layout, because the extraction refuses a layout
that does not match its schematic, which would stop the build before LVS could
catch the fault.

Extraction needed its own output
--------------------------------

With the DAC's configuration pointing at the reduced netlist, ``signoff
extract`` on that configuration refused to run, because the reduced netlist
did not exist yet.

Fix: layout/dac_extract.toml, a configuration that only names the drawn DAC,
is the one that make extract uses.

Drawn ring faster than its schematic
------------------------------------

The first drawn ring ran 1016.5, 798.1 and 1092.0 MHz on the ring bench at
tt, slow and fast, where the sizing had simulated 911.4 MHz at tt for the same
current. The fast corner missed the bracket's 1056.4 MHz, and the whole
circuit landed on codes 3 and 4 at tt and fast. Three things differ once the
ring is drawn. Extraction writes every device with ``pre_layout=0``, which
drops the kit's overlap and fringe estimate. The extractor splits a starver of
ng fingers into one-finger devices, and the kit's model gives those fingers
more current than one device of ng fingers. Finally the wiring loads each node
with 1 to 4.8 fF. These were separated on the ring bench, run by ngspice in a
copy of the ring configuration's tt, slow and fast decks with the ring netlist changed.
The schematic ran 970.6 MHz at tt. With ``pre_layout=0`` and the extracted
wiring as loads to ground it ran 1007.6, 796.6 and 1071.8 MHz. Splitting the
starvers into fingers as well gave 1025.1, 803.3 and 1104.4 MHz (0.8 to 3%
more), within 1.1% of the extraction. The extracted ring without its wiring
capacitors ran at 1408 MHz at tt.

Fix: the sizing simulates the ring as drawn (sizing/drawn.py). It writes every
device with ``pre_layout=0``, splits the starvers into fingers with the kit's
shared diffusions, and loads the nodes with the wiring that the first drawing
extracted. The ring that it chose (shorter, narrower starvers) runs 923.7,
754.9 and 971.8 MHz on the ring bench after extraction, inside the bracket of
680.3 to 1061.1 MHz.

Starver gate landing at 0.3 um length
-------------------------------------

With the new starver length of 0.3 um the layout script stopped, because the
room between two strips left only 160 nm for the via landing on the gate bar.

Fix: only the rail strips reach the gate bar, so a landing that does not fit on
its gate keeps its space to the rail strip beside it and reaches over the end
of the node strip. DRC and LVS of the ring pass.

Steps read before the bias settled
----------------------------------

The steps bench stepped the code every 16 ns in one run. After a carry the
mirror took about 40 ns to settle within 0.05 MHz, so the bench read the step
into code 8 as 20.7 MHz at fast and the next one as 5.0 MHz, where both settle
near 13 MHz. A longer dwell would have doubled the bench's cost.

Fix: every code is a run of its own that starts from the chain's operating
point at that code, and the frequency is read 3 to 8 ns after the start. The
ring's start reads about 0.1% low, alike at neighbouring codes, so it drops out
of the steps (doc/simulator_settings.rst).

Trim points read before they settled
------------------------------------

To save CPU time the trim searches first ran each point for 12 ns from its
operating point and read it from 4 ns. Those frequencies were 0.07 to 0.10%
below the longer runs, enough to move a search decision that sits near the
count's threshold, and the benches print them.

Fix: each point runs for 40 ns and is read from 20 ns, within 0.03% of the
longer runs (doc/simulator_settings.rst).

Unknown outputs after a wake-up by EN alone in Icarus
-----------------------------------------------------

With EN low from time 0 and RST_N held high, the reset input of every flop is
low from the start, so an event-driven simulator sees no falling edge and never
runs the reset branch. In Icarus the code and DONE then stay unknown after EN
rises, while Verilator, which starts every variable at 0, hides the case. In
silicon the reset is level-sensitive and clears the flops.

Fix: none in the RTL, since no synthesisable change gives the flops an edge
that the simulator has not seen. The reset test holds RST_N low from time 0
and releases it, and every bench pulses RST_N after EN, as the datasheet's
wake-up sequence asks of the host.

First model fault absorbed by the trim
--------------------------------------

The first planted fault for the model halved the width of the PMOS copy into
the NMOS diode, which halves only the falling edges' current. The model bench
moved from code 14 to code 59 at tt, but the trim range still reached 800 MHz
(798.7 MHz), so no row could see it.

Fix: the planted fault doubles the PMOS diode's width instead, which halves
the current of every copy of VBP. Code 63 then reaches only 710 MHz and the
model bench's row model_clock fails.

Its first run stopped the model bench instead, because code 0 ran near 370 MHz
and left only four rising edges in the 10 ns reading, where five were asked
for. A bench that stops is no catch. The model's table points now need two
whole periods. That changes no reading in the normal range, where the window
holds six or more edges, and a ring far off frequency gives a figure rather
than an error.

Idle counter flops in every calibration
---------------------------------------

The tracker's counter is nine kit flops at transistor level, so that its power
is in the transient. Eight such flops, a clock gate and five kit buffers, all
idle, were added to the startup bench's chain as a trial, and the run went from
80 to 236 CPU seconds at tt. Every transistor is evaluated at every time step
whether it switches or not, so the idle counter would have tripled the
calibrate bench, which already takes about 20 CPU minutes a run.

Fix: with TRACK low the counter is held cleared behind its closed clock gate
and loads nothing that the calibration sees. The calibrate bench keeps the
clock gate, the oscillator and the tracker logic, leaves the nine flops out and
holds the count inputs at zero in their place. The power bench and the
tracking run simulate the counter as transistors.

Reference oscillator's comparators too slow
-------------------------------------------

The first comparators took 30 ns to trip and moved between 27 and 35 ns over
supply and temperature, which alone made the oscillator drift 0.96% at tt.
Their PMOS mirrors were large (1u/1u), and the second stage fought a strong
pull-down.

Fix: 0.5u/0.5u mirrors, a 2.67 uA tail copy and a weak 0.15u/20u pull-down on
the second stage. The delay is 8.7 ns at tt and moves between 7.5 and 9.3 ns.

Reference oscillator tripped early when hot
-------------------------------------------

A second-stage pull-down that was switched on only in the other phase left the
comparator's output floating in its own phase. The PMOS's leakage charged it,
and at 85 C it tripped before the ramp crossed the threshold.

Fix: the pull-down is static and weak.

Reference oscillator's operating point failed at slow
-----------------------------------------------------

At ss and -20 C the operating point stopped on the gate line ("trouble with
node irefg"), because the active capacitor and the comparators' outputs
floated while ON was low.

Fix: every node is held while ON is low, by pull-ups on the first capacitor,
on the first comparator's first-stage output and on the reset input of the
latch, which is now of plain NOR cells. The oscillator also starts the same way
every time, one whole ramp after ON.

Reference oscillator's current ratio moved with supply and temperature
---------------------------------------------------------------------

The threshold copy sat under a switch in its linear region and the charging
copy under a saturated one, so their ratio, and the frequency, moved 0.28% over
the supply range. Matching only their DC drain voltages made the temperature
drift worse (-0.55%), because one drain followed the threshold node and the
other followed VDD less a VGS that moves with temperature.

Fix: the threshold copy's switch is 15 copies of the charging path's steering
switch, carrying the same current each, so both copies sit saturated at the
same drain voltage at every supply and temperature.

Reference oscillator's period scattered by the step ceiling
-----------------------------------------------------------

With a 5 ns step ceiling the period scattered by 0.4% from run to run, and the
first period after start-up is 3 ns short.

Fix: the oscillator's bench runs with a 1 ns ceiling, which stays within
0.013% of a 20 ps run of the same deck, and reads from the second rising edge.

Tracker's take-over clocked by its own reset
--------------------------------------------

Verilator's lint stopped the first tracker (SYNCASYNCNET), because the
released flag of the RCCLK domain served both as an asynchronous reset and as
a synchronous enable.

Fix: the search's code is taken over in the sequencer's SETTLE state, one
RCCLK edge later, which changes nothing at the pins.

Tracker outputs unknown in Icarus
---------------------------------

Every tracker output stayed unknown in the reset test. The tracker's resets came
from port logic that is low from time 0, so Icarus saw no edge, and RCCLK does
not run during reset.

Fix: the tracked code is cleared by DONE, and the RCCLK domain's release by
DONE AND TRACK. DONE is a flop that the search's reset synchroniser clears as
soon as EN or RST_N falls, so the behaviour is the same, and the reset test
holds TRACK high from time 0. With TRACK low from time 0 and raised later,
Icarus still leaves GATE and CLR_N unknown, while Verilator runs the same
sequence (the logic bench's case that raises TRACK after DONE).

Tracker logic switching at the ring's rate
------------------------------------------

The flow's first power report gave the tracker 0.18 mW. The count lines
toggle at the divided ring's rate while the gate is open, and they fed the
whole subtract-and-compare logic directly.

Fix: the count is taken into a register on the falling RCCLK edge in the middle
of the closed period, when it is still, and only that register feeds the
arithmetic. The report then gives 0.023 mW.

Search paths reshaped by flat synthesis
---------------------------------------

With the tracker beside it, flat synthesis reshaped the search's decision paths,
and the slow corner's setup slack went to -0.02 to -0.19 ns in six trial runs.
The search alone still gave +0.092 ns.

Fix: the flow keeps the search as a module of its own (SYNTH_KEEP_MODULES) and
places at 45% utilisation instead of 35%, which gives +0.080 ns.

Model's DAC currents at the corner's temperature
------------------------------------------------

The envelope bench needs the model at 1.20 V and 27 C at every process corner.
The model's DC run of the DAC takes its temperature from the corner's header,
and the jitter deck its supply too, so at slow and fast the model would have
mixed the DAC currents and the noise of -20 or 85 C with the ring's table at
27 C.

Fix: the envelope bench gives the model's block runs a copy of the corner's
header moved to 1.20 V and 27 C, so all three of them run at the trim point.

Tracking run longer than a working session
------------------------------------------

The tracking run simulates the whole circuit for about 26 us. With the
counter's nine kit flops as transistors its first 300 ns took 375 CPU seconds,
of which 332 were spent loading the matrix: the flops are 306 of the run's
617 transistors, and every one is evaluated at every 10 ps step. The run would
have needed about 9 hours on one core, and a run still going when a session
stops is ended.

Fix: the tracking run counts with XSPICE flops (bench/counter_stand_in.spice)
in place of the kit flops, with their pin loads and the kit flop's delay; the
clock gate in front of them stays a kit cell at transistor level. The counter
check (bench/counter_check.sp) drives one gated clock into the kit flops and,
in a second run, into the stand-in, and compares the count at each closed
period. The run also writes its waveforms at every simulated microsecond, so a
run cut short leaves a record to its last checkpoint.

Stand-in counter never counted
------------------------------

The first stand-in named its digital clock and clear nodes gclk and clr_n.
SPICE names ignore case, so these were the subcircuit's own ports GCLK and
CLR_N: the bridge's outputs were tied to the analog ports and the flops never
saw an edge. The counter check read 0 from the stand-in where the kit flops
read 141 and 27, and the first tracking run, already 26 minutes in, was
stopped, because its tracker would have learned N0 = 0.

Fix: the digital nodes are named clock, cleared_n and cleared.

Counter check's read bridge stopped the run
-------------------------------------------

The counter check first bridged the count lines back to analog lines with a
dac_bridge to write them with wrdata. The run with the stand-in then stopped
at 482 ns with 'timestep too small' on the supply's branch, at a change of the
lowest count line, and again with the bridge's edges at 20 ps.

Fix: the check writes the count lines as they are, digital nodes in both runs,
with eprvcd, and reads the VCD file. The tracking run has no such bridge: its
count lines go straight into the logic's d_cosim inputs.

Reference oscillator's drift under mismatch
-------------------------------------------

Ten fixed-seed mismatch draws of the first oscillator at tt (rcosc bench,
rcosc_drift_mismatch) gave drifts up to 1.17%, against 0.35% without
mismatch. Five of the ten runs gave no figure: three stopped in the delay
measure, and two stopped with a collapsed time step at the gate line.

The period follows the ratio of the threshold copy to the charging copy. Both
sat on the DAC's gate line, at its weak-inversion bias (gm/Id about 10 per
volt), and the charging copy was two 0.5u/4u units, so its threshold draw (2
mV) moved the ratio by about 2% at one sigma. That error goes with gm/Id,
which falls from 11.7 to 8.6 per volt from -20 to 85 C, so a draw turns into
drift. The kit scales the threshold draw of an m-device by the root of its
whole area, but the width draw (4 nm) is one per instance and is not averaged.

Fix: both copies are 2u/20u units on a local gate line of their own, set by a
diode of four such units, fed 5.33 uA through a PMOS mirror from two DAC
reference units. The line's own error moves both copies alike. The charging
copy is 40 um2 and the threshold copy fifteen units, so the ratio's draw is
about 0.5%. The comparators' tails are copies on the same line, and the PMOS
mirror is 4 um long, so the tails' current holds over supply. Over the same
ten draws the drift is 0.13 to 0.43% at tt (0.20% without mismatch), 0.22 to
0.55% at slow and 0.20 to 0.54% at fast (signoff sim
signoff/sanderling.toml rcosc --corner tt,slow,fast, 10 samples at each).

Two tries failed on the way:

- A threshold copy of one 15u/10u device against 2u/20u charging units
  carried 24% more than the width ratio and moved the period by 7% from -20
  to 85 C. Copies of different lengths do not track over temperature in this
  kit, even at 10 um and more, so every copy is now the same unit.
- A threshold of 0.36 V (20 segments, 1.92 pF) gave the copies more drain
  voltage, but the comparators' share of the period grew and the drift
  without mismatch rose to 0.54%. The 0.51 V threshold was kept. The copies
  then sit at 0.38 to 0.5 V of drain voltage at 1.08 V, where a 2u/20u unit is
  just saturated, and the threshold copy's drain cut holds both drains within
  15 mV of each other.
- With the tails on the local line and a 1 um PMOS mirror, the local current
  followed the supply through the mirror's output conductance, and the drift
  at slow rose from 0.18 to 0.39% without mismatch. The mirror is now 4 um
  long (0.28%).

The delay measure assumed that every ramp crosses the threshold before its
comparator trips. A comparator with an offset above the threshold resets its
ramp first, so that side has no delay. The delay is now read only where a
pass precedes the edge, and a run with none prints no delay.

About one run in fifty stopped with a collapsed time step as the latch
flipped, reported at the gate line. Any small change of the circuit or the
settings (a shunt on every node, a tighter reltol, trapezoidal integration,
ideal resistors, a wire load) cleared the failing runs and made others fail
instead: 7, 4 and 5 of the same 297 runs failed without a change, with a 1
Tohm shunt on every node and with ideal resistors, and 20 of the first 197 at
a reltol of 1e-5. Each failing run passed with a step ceiling of 0.8 or 0.6
ns. The bench now repeats such a run with those ceilings in turn, which are
tighter runs, and prints repeated_runs. The bench also loads the gate line
with the 119 DAC unit gates that load it in the chip.

Envelope record's test runs left out of the repository
------------------------------------------------------

The envelope record's writer is tested on a small run kept in tests/cases, as
signoff leaves it: a command.log in each run folder. The project ignores every
.log file, so git left these logs out without a word, and the tests would have
passed in the working tree and failed on a fresh clone.

Fix: the case keeps each run's log as command.txt, and the tests copy the
run folders and name those files command.log, so no log is committed.

Search bench stopped by the wider count bus
-------------------------------------------

With the count bus at 11 bits, Verilator's lint stopped the search's bench
(WIDTHEXPAND), because its tie-off of the count inputs was still 8'd0 and
Verilator's -Wall turns the warning into an error.

Fix: the tie-off is 11'd0.

Code-order fault no longer applied
----------------------------------

The planted fault that reverses the code bits of the logic's output vector
carries the index comment and the input vector of the logic's netlist as its
context. With the count lines N11 to N1 in both, ``patch --dry-run`` refused
it.

Fix: the patch is made again against the new netlist, with the same change.
Applied to a copy of the tree, it still fails the cosim test's search
(test_search_finds_code).

Fixed H passed every first case
-------------------------------

A copy of the tracker with H held at 8 in place of (N0 >> 7) + 2 passed every
tracker case of the first set, because their N0 lay near 800, where the rule
gives 8 too, and the limit-cycle case at N0 near 1,100 walked to a code whose
count lay inside both bands.

Fix: a dead band case at N0 of 1,091 or 1,092 (H = 10) puts the count 7.5
counts above and then below the middle of N0's two readings. The rule holds
the code; the copy with H = 8 moves it and limit-cycles (4 failures). The
copies that relearn N0 at every rise of TRACK (30 failures) and that read
N - N0 modulo 256 (4 failures, both wide cases) are caught by the first set.

Wide cases refused by the case generator
----------------------------------------

The cases at N - N0 of +150 and -150 need N0 near 1,000, where H = 9 and the
band is 16 counts, and a walk of about ten codes with the ring 15% off. The
search's cases need a landing step of at least 12.5 MHz, so that every trial
lies more than a count from 128.5, and 12.5 MHz is 15.6 counts at N0 of 1,000,
which the 15% drift raises to 17.9, above the band. The generator refused the
first laws.

Fix: a bent law keeps 13 MHz between the landing code and the next one, for
the search, and 9.5 MHz a code elsewhere, for the walk, with the oscillator at
0.83 MHz (N0 of 959 or 960). The law's own landing step, 15.7 counts, stays
within the band.

Pulses through a slow drift met the thresholds
----------------------------------------------

With the ring stepped by a fixed 0.4% to 0.7% between pulses, some pulse's
count always came within a count of a threshold, where the reading's floor or
ceiling decides the move and the model cannot give one expected code.

Fix: each pulse's drift is the first from 0.4% above the last, in steps of
0.05%, whose count lies more than a count from both thresholds.

Case check on the drifted steps
-------------------------------

A first check that no case walks a step above 2H - 2 took each step at the
drift in force during the walk. It failed on five cases of the first set: the
down case at 1.1 MHz, where N0 of 724 gives H = 7 and its 13 MHz steps drifted
3% are 12.2 counts against a band of 12, and the limit, floor, drop and reset
cases, whose drifted steps of 14.0 to 14.5 counts already exceeded 14 with the
fixed H of 8. None of them limit-cycles: the model's walk turns back nowhere
and every count of each walk lies more than a count from a threshold, which
the case generator checks.

Fix: the check stays on the law's own steps over the codes each case visits,
as before, now against H of the case's N0. The cases are unchanged.

Tracker power read before the oscillator ran
--------------------------------------------

With the resized oscillator the first CI run gave track_power 0.701 mW,
0.022 mW below the first oscillator's figure, and the oscillator's share fell
from 33 to 8.2 uW. Its local bias line takes about 1 us to settle after RC_ON,
and the bench's TRACK-high window, 70 to 220 ns after RC_ON, read only the
start of that. A longer transient of the whole chain with the counter running
would have cost four times the bench.

Fix: the bench reads the oscillator's TRACK-high power from its own run at
the same corner over whole periods (37.0 uW), and prints the window's figure
beside it. track_power is 0.730 mW.

Buffer's duty cycle moved by its first placement
------------------------------------------------

The buffer's first drawing placed its devices in schematic order and ran long
Metal2 and Metal3 between them, about 170 fF of wiring with 20 to 25 fF on the
internal nets. On its own configuration (signoff/sanderling_buffer.toml) the
duty cycle at slow fell to 47.74%, outside the 48.5 to 51.5% that the plan's
Budgets give the buffer.

Fix: the rows follow the logic depth from the tap to the pin, each net's
column sits beside its pins, and the input pair is mirrored about the tap.
The wiring is 36.1 fF and the duty cycle is 50.06, 49.61 and 49.98% at tt,
slow and fast on the extraction (signoff run signoff/sanderling_buffer.toml
at commit ca473c5).

Buffer's input pair shorted by the ring's load cell
---------------------------------------------------

The input pair is drawn from the ring's own dummy-load cell, so the tap sees
the load of every other ring node. That cell ties its drains to the rails,
which in the buffer would have shorted the pair's output to VDD and VSS.

Fix: the buffer's copy of the cell has the drain extensions erased and a
Metal1 drop to the pair's output added. The gate side, which the tap sees, is
unchanged. The pair switches its drains, where the ring's loads do not, so
the tap also sees the pair's gate-drain capacitance amplified. That share was
not measured.

Rule misses in the mirror and buffer drawings
---------------------------------------------

The first mirror and buffer drawings failed the kit's DRC deck on Metal2
minimum area (short pieces whose column lay at their end, and a resistor head
under its own column) and on pSD.b, where the PMOS fingers of the mirror's
interdigitated row stood 0.4 um apart.

Fix: every Metal2 piece runs at least 0.8 um past its via, and the PMOS rows
keep 0.7 um between devices. Both blocks have zero DRC errors.

Mirror's serpentines refused by LVS
-----------------------------------

Each long cascode-bias rppd is one serpentine. The first drawing kept the
schematic's length in the stripes alone, and LVS, which reads a bent rppd's
centre line with its bends against the straight schematic device within 1%,
reported the resistors too long.

Fix: the stripes are shortened so that the centre line with its bends has the
schematic's length. The kit's model counts a bend for less than its centre
line, so each serpentine simulates about 3% below the straight resistor.
Both lines' resistors are drawn alike, so their ratio holds. The code-32 row
on the mirror alone gives 113.79, 119.63 and 112.40 uA at tt, slow and fast on
the extraction, against 113.86 uA on the schematic at tt (signoff run
signoff/sanderling_mirror.toml at commit 42c6650).

Reference oscillator slower once drawn
--------------------------------------

The first drawn oscillator (commit 372ded5) ran 899.6 kHz at tt on its own
configuration, 4.8% below the schematic's 944.7 kHz on the same bench, and
762.9 and 1075.4 kHz at slow and fast. We separated the cause by running the
tt deck of that configuration with ngspice on copies of the extraction. With
every wiring capacitor removed it ran 947.3 kHz. Removing only the wiring on
the comparators' inner nodes gave back 28 kHz, on the two ramps 21 kHz and on
the latch 8 kHz. The comparators run on 2.67 uA tails, so a few fF on their
nodes nearly triple the delay (8.7 to 25.6 ns at tt on the rcosc bench).

Fix: none to the circuit. The delay adds to both half periods alike, and the
drift on the rcosc bench stays at 0.20% at tt, with 0.12 to 0.30% over the ten
mismatch draws (signoff sim signoff/sanderling.toml rcosc --corner tt on the
reduced extraction of the six-row drawing below, commit e4675a4). The slower
oscillator raises N0 by about 6% (892 at tt on the envelope bench), well
inside the 11-bit count.

Reference oscillator drawn 296 um wide
--------------------------------------

The first drawing folded the 24 copy units of 2u/20u into two rows of
twelve, which made the block 296 x 96 um (28,475 um2), most of it empty
beside the copy rows.

Fix: six rows of four, each net's units in pairs mirrored through the
array's centre, so that every copy keeps its centroid at the middle. The
block is 127 x 112 um (14,306 um2). That drawing first failed the kit's
Metal2 area rule on a 0.64 um piece whose column lay inside it. Every piece
is now at least 0.8 um long.

Drawn jitter stage missing from the model's decks
-------------------------------------------------

The jitter bench now includes the ring stage that make extract cuts from the
drawn ring's extraction. The model bench, which runs the same deck through its
own command, wrote only includes of circuit/ and bench/ into the deck, so
ngspice stopped on the missing file.

Fix: the model's command decks write in any include from the project and stop
with the file's name when it does not exist.

Mirror copy at its row's floor under mismatch
---------------------------------------------

The mirror's row on the block alone (113.79 uA at tt against 110.8 to 144.5
uA) was judged only without mismatch. Ten fixed-seed mismatch draws of the
drawn mirror at tt gave 110.70 to 117.07 uA (signoff sim
signoff/sanderling_mirror.toml mirror --corner tt --samples 10, at commit
8ba3f28), so one draw lies 0.10 uA under the floor. The floor is only 2.6%
under the nominal copy, and the copy's spread is about 1.7% one sigma.

Fix: not made yet. The draw stands in signoff/pending with its figure. The
whole chain's step rows with mismatch are met, so the floor is the budget's
bound rather than a failing step. A larger diode and copy, or a nominal copy
nearer the middle of the range, would restore the margin.

