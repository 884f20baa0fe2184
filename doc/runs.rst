Run table
=========

Each row is one command as it was run on the development machine (8 cores), with the CPU
time of each ngspice run. ngspice runs on one thread, so its wall time and CPU time agree
within a few per cent, but a run is slower when the machine is full: the times below say
how many ngspice runs shared the machine. ``signoff sim`` runs are development runs, and
``signoff run`` is the sign-off that CI makes.

Third revision
--------------

The adc bench simulates 371 clock cycles (1.855 us): the 100 ns supply ramp and the
power-on reset (about 14 cycles after the ramp at tt, 27 at ss_cold), the 8-cycle wait of
the logic library and the synchroniser, the three group sweeps of 73 cycles (four settle
cycles and steps 6 to 74), the assignment and flush, and 52 cycles of conversion. The
circuit holds 1867 MOSFETs: 1125 in the 45 comparators (25 each), 225 in the select drivers
(9 each), 258 in the logic's boundary cells and 210 in the tap switches.

Merged fingers
~~~~~~~~~~~~~~

``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2 -j 6``
on the tile netlist of ``layout/merge_fingers.py`` (2137 MOSFETs against 2767), six runs at
once with two to four more ngspice runs on the machine: 60.6 minutes of wall time, each run
about 60 minutes of one core. Beside them, ``--corner tt --samples 2`` on Magic's netlist
(the tree before the merge, in a worktree) had used 70.7 minutes of one core and not ended
when this was written. Both decks for tt sample 1 cut at 450 ns (the supply ramp, the reset,
the wait and about 50 sweep cycles) and run side by side by hand: 904 s with the fingers
merged, 1113 s on Magic's netlist, 19 % less.

The tile bench at tt gives the same decision times to five digits on either netlist, and the
aperture, dac and tile benches at tt, ss_cold and ff_hot give the figures of the README's
results table. The mismatch draws follow the netlist's devices, so samples 1 and 2 are new
draws of the same circuit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ramp codes, reversals
     - 16, 15; 0, 0 (sample 2 reads 11 11 11 13)
     - 14, 14; 1, 1
     - 16, 15; 0, 0
   * - centre hits
     - 16, 16
     - 13, 14
     - 16, 16
   * - trip mean less tap, mV
     - +2.8, +1.5
     - +6.9, +4.4
     - +3.5, +3.0
   * - trip spread less quantisation, mV
     - 5.6, 9.1
     - 7.4, 12.0
     - 6.4, 10.4
   * - bus less selected tap in the sweep, mV
     - 6.1, 5.8
     - 27.8, 28.5
     - 2.01, 1.99
   * - capture margin, ns
     - 3.13, 2.94
     - 1.83, 1.56
     - 3.45, 3.46
   * - analog power, clock tree's share, mW
     - 0.618, 0.620; 0.364, 0.364
     -
     -

On the draws before the merge (CI on 9985a3f and 5a2348d) the same circuit gave ramp 16 and
16 codes at tt, centre hits 16, 16 | 13, 14 | 16, 16, trip means +0.8, +1.6 | +4.0, +4.0 |
+0.8, +2.3 mV and spreads 10.7, 7.9 | 10.8, 9.2 | 10.3, 7.4 mV. Two draws a corner move the
trip mean by up to 3 mV and the spread by up to 5 mV, so the rows that sit near their limits
(ramp codes and trip mean at tt and ff_hot) change side with the draw.

Solver settings on a 650 ns slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck that ``signoff sim signoff/alnflash.toml adc_full --corner ss_cold --samples 0``
wrote for the second revision's netlist (2157 MOSFETs), run by hand to 650 ns (the supply
ramp, the reset, the wait and about 65 cycles of group 0's sweep), with only the step cap and
the options changed. Six to nine ngspice runs shared the machine, so the CPU seconds of rows
run at different times differ by up to a quarter for the same work, and the iteration count
is the better measure.

.. list-table::
   :header-rows: 1

   * - Step cap, options
     - Time points
     - Newton iterations
     - CPU seconds
   * - 1 ns, factor 20 (the second revision's bench)
     - 5944
     - 29597
     - 674
   * - 100 ps, factor 20
     - 8192
     - 33998
     - 745
   * - 100 ps, default factor (ngspice uses 1 with XSPICE devices)
     - 23963
     - 83619
     - 1563
   * - 100 ps, factor 40
     - 7285
     - 31448
     - 690
   * - 100 ps, factor 20, reltol 2e-3
     - 7285
     - 31070
     - 699
   * - 100 ps, factor 20, abstol 1e-10, vntol 1e-5
     - 8189
     - 33038
     - 578
   * - 100 ps, factor 40, abstol 1e-10, vntol 1e-5
     - 7285
     - 30925
     - 542
   * - 100 ps, factor 20, Gear integration
     - 11059
     - 43495
     - 739
   * - 50 ps, factor 20
     - 12633
     - 44171
     - 901

About 4.1 Newton iterations a point remain with every setting, and 92 % of the time is
device loading. The tolerances gain 3 to 9 % of the iterations, Gear and a default factor
lose, and a 50 ps cap costs 30 % more iterations than 100 ps.

Clock source and step cap on a 650 ns slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck that ``signoff sim signoff/alnflash.toml adc_full --corner ss_cold --samples 2``
wrote for sample 1 of commit 88a913f (1867 MOSFETs, 50 ps cap, factor 20), run by hand to
650 ns with only the ``.tran`` cap and the clock source changed, five runs at once on the
machine. The first 350 ns hold the supply ramp, the reset and the wait, in which no
comparator fires; the 300 ns after it are about 60 cycles of group 0's sweep. The smooth
clock is the one the adc bench now uses: each edge a smooth step of 130 ps (80 ps from 10 to
90 %), written as a function of time, so that it sets no breakpoints.

.. list-table::
   :header-rows: 1

   * - Step cap, clock
     - Time points, iterations, CPU seconds to 350 ns
     - The same to 650 ns
     - Rejected points
   * - 50 ps, pulse source (the bench before)
     - 7680, 24925, 271
     - 14758, 52883, 702
     - 1
   * - 50 ps, smooth clock (the bench now)
     - 7077, 22831, 246
     - 13434, 48431, 644
     - 1
   * - 75 ps, pulse source
     -
     - 10929, 43216, 587
     - 70
   * - 100 ps, pulse source
     - 4446, 17366, 173
     - 9180, 38949, 515
     - 353
   * - 100 ps, smooth clock
     - 3674, 14831, 154
     - 7518, 33488, 440
     - 229

With the pulse source a sweep cycle took about 118 points, 100 of them set by the 50 ps cap;
after each of the pulse's four corners ngspice cuts its step to a tenth of the next interval
and climbs back in four or five steps. The smooth clock removes those, 12 points a cycle, and
8 % of the CPU time at the same cap. A larger cap would gain more (27 % at 100 ps), but one of
twelve whole-ADC runs stopped at a decision with a 100 ps cap, the rejected points rise from
1 to hundreds, and the solver slice below moves the bus further from the reference the
larger the cap; the cap stays at 50 ps.

Whole ADC
~~~~~~~~~

``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2 -j 6``,
six runs at once with one to three other ngspice runs on the machine.

.. list-table::
   :header-rows: 1

   * - Tree
     - Ended
     - Minutes a run, wall (CPU)
   * - 25-transistor comparator, 9-transistor select driver, fixed kick capacitor, 100 ps cap
     - all six
     - 27.6 to 28.6 (about the same)
   * - The same with the MOS kick compensation
     - five; sample 2 at tt stopped at 1825.57 ns ('timestep too small')
     - 30.2 to 32.0 (about 27)
   * - The same with the step capped at 50 ps
     - all six
     - 30.6 to 31.8 (about 30)
   * - The same with the smooth clock (commit 6cae3f1), with the two
       first runs of CI on the other two cores
     - all six
     - 22.5 to 24.0
   * - The drawn tile's extraction in all 15 places (2497 MOSFETs), the select driver widened
       for speed, commit eb8d84d, with two block-bench runs on the other two cores
     - all six
     - 47 (about the same)
   * - The same with the comparator's output drivers (31 devices, 2767 MOSFETs), commit
       f13b03c, in CI on six CPUs with CI of commit 4735a28 on the other two
     - all six
     - 45.8 to 47.4

The runs with the output drivers (commit f13b03c, CI on six CPUs): all six calibrate; the
ramp gives 15 and 16 codes at tt without a reversal; the code centres hit 15 and 13 at tt,
12 and 12 at ss_cold and 15 and 16 at ff_hot. The recorded trips less their taps average
-7.6 and -6.6 | -3.3 and -2.8 | -5.5 and -5.1 mV, with spreads of 9.5, 8.6 | 13.8, 14.0 |
9.7, 7.4 mV. The bus lies 5.7, 5.9 | 44.1, 45.6 | 1.98, 1.95 mV from the selected tap, and
the capture margin is 2.13, 1.62 | 0.04, 0.53 | 2.38, 1.90 ns. The analog power at tt is
0.905 and 0.902 mW, the clock tree's share 0.628 mW.

The drawn tile's runs (commit eb8d84d): all six calibrate; the ramp gives 15 and 16 codes at
tt without a reversal; the code centres hit 14 and 14 at tt, 10 and 12 at ss_cold and 15 and
15 at ff_hot. The recorded trips less their taps average -8.7 and -10.2 mV at tt, -4.4 and
-6.6 mV at ss_cold and -6.2 and -9.1 mV at ff_hot, with spreads of 11.9, 11.0 | 15.5, 14.8 |
10.5, 9.7 mV, and the per-tap shift grows negative toward the top of the ladder. The bus lies
5.5, 5.3 | 41.1, 40.5 | 1.8, 1.8 mV from the selected tap, and the capture margin is 2.10,
2.12 | -0.28, -0.09 | 2.00, 2.52 ns. The analog power at tt is 0.830 mW, the clock tree's
share 0.587 mW. The analog supply reads 62, 63 | 33, 33 | 154, 136 uA in the wait and 2271,
2279 | 1949, 1961 | 2905, 2907 uA in the sweep. The note on the drawn tile's wire in the
whole ADC gives the cause.

The smooth clock's runs: all six calibrate; the ramp gives 16 codes without a reversal at
tt on both draws; the code centres hit 16 and 16 at tt, 15 and 15 at ss_cold and 15 and 15 at
ff_hot (sample 2 at ff_hot hit 16 with the pulse clock). The recorded trips less their taps
average -0.5 and -0.2 mV at tt, -2.3 and -1.7 mV at ss_cold and +6.9 and +6.6 mV at ff_hot,
with spreads of 9.8, 8.5 | 9.3, 8.8 | 9.9, 8.2 mV after the quantisation is taken out; the
worst per-tap mean shift is -11.5, +11.5 | -17.7, -13.5 | +17.7, +17.7 mV. The analog power at
tt is 0.402 mW. The reported bus error against the selected tap rose from 0.30 to 0.58 mV at
tt and from 0.15 to 0.37 mV at ff_hot (14.7 mV at ss_cold, from 15.4): the clock's edges are
the same 80 ps but their shape and the time points around them differ, and the cause is not
traced yet.

The row before's figures, with the capture margin read as the bench reads it now: all six runs
calibrate; the ramp gives 16 codes without a reversal at tt on both draws, 16 and 15 codes
with one reversal on sample 1 at ss_cold, and 16 and 16 at ff_hot; the code centres hit 16
and 16 at tt, 15 and 15 at ss_cold and 15 and 16 at ff_hot. The analog power at tt is 0.402
mW, the clock tree's share 0.206 mW. The recorded trips less their taps average -0.6 and
+0.2 mV at tt, -1.9 and -1.7 mV at ss_cold and +6.7 and +5.9 mV at ff_hot, with spreads of
8.1 to 10.0 mV after the quantisation is taken out. The capture margin is at least 2.28 ns.

CI on two CPUs
~~~~~~~~~~~~~~

Commit 7e2436e (the tile's fingers merged, the adc bench's limit at 180 minutes), fresh
clones with the shared folder beside them, CI=true and an empty HOME, both started at 19:04:

- ``taskset -c 2-7 bash .ci/run``: 5180 s (86 minutes), exit 0, SIGNOFF OPEN on the macro
  with every failing item on the pending list, SIGNOFF PASS on the tile's configuration. The
  spec checks took 4715 s, the six adc runs about 70 minutes each, all at once, with the
  two-CPU run on the other two cores. Its figures equal the hand runs of the merged fingers
  above.
- ``taskset -c 0,1 bash .ci/run``: the first round of adc runs (tt) took 69 minutes, with
  the six-CPU run beside it, and the second (ss_cold) 64 minutes with the other cores idle;
  the third (ff_hot) started at 21:21. At that rate the run ends after about 220 minutes,
  twice the plan's 110 (adc_run_budget). Its last line was not on record when this was
  written.

CI on commit c9df731 in the project's own CI ended SIGNOFF FAIL after 86 minutes: an adc run
reached the bench's former limit of 80 minutes and was stopped.


``taskset -c 2-7 bash .ci/run`` with CI=true and an empty HOME, in a fresh clone of commit
8dbb5fb (the present power-on reset, and the tile and aperture benches on the array's
clock load): 59.4 minutes of wall time, exit 0, SIGNOFF OPEN on both configurations with
every failing item on the pending list. The spec checks of the macro took 3305 s, and the
six adc runs about 50 minutes each, all at once, while the two-CPU run below used the
other two cores. The README's results table gives its figures.

``taskset -c 0,1 bash .ci/run`` in the same way on commit 5f240bc (the present power-on
reset, before the benches took the array's clock load): 168 minutes of wall time against
the plan's 110, exit 0, SIGNOFF OPEN on the macro and SIGNOFF PASS on the tile's
configuration. The spec checks of the macro took 9754 s, with the six adc runs in three
rounds of 45 (tt), 54 (ss_cold) and 52 (ff_hot) minutes while six to eight other ngspice runs
shared the machine. This is the last check of CI on two CPUs.

``taskset -c 0,1 bash .ci/run`` with CI=true and an empty HOME, in a fresh clone of commit
4735a28 (the drawn tile's extraction, 25-device comparators) with the shared folder beside
it: 8517 s (142 minutes) against the plan's 110, exit 0, SIGNOFF OPEN on both
configurations. The spec checks of the macro took 8219 s: the six adc runs in three rounds
of 42.6 (tt), 44.9 (ss_cold) and 39.3 (ff_hot) minutes, while up to six other ngspice runs
used the other cores, and the block benches after them. Every figure agreed with the hand
runs of commit eb8d84d, which has the same circuit.

``taskset -c 2-7 bash .ci/run`` in the same way on commit f13b03c (the comparator's output
drivers) took 53 minutes on six CPUs, with the two-CPU run above on the other two, and ended
SIGNOFF FAIL only because a pending row (capture_margin) covered nothing once the drivers
had met the row; the tile's configuration ended SIGNOFF PASS. The row was taken out in
commit 8f80a30.

On commit 8f80a30 the same run on six CPUs took 2886 s (48.1 minutes), exit 0, with
SIGNOFF OPEN on the macro (every failing item on the pending list) and SIGNOFF PASS on the
tile's configuration. Its figures are those of the run on f13b03c, and the README's results
table gives them.

``taskset -c 0,1 bash .ci/run`` with CI=true and an empty HOME, in a fresh clone of commit
6cae3f1 (the smooth clock) with the shared folder beside it: 4406 s (73.4 minutes) against
the plan's 110, exit 0, SIGNOFF OPEN with every failing item on the pending list. The spec
checks took 4336 s. The six adc runs took 23.5 and 23.9 minutes (tt, while six hand runs used
the other six cores), 21.8 and 21.9 (ss_cold) and 20.8 and 21.0 (ff_hot) with the rest of the
machine idle; the block benches took about 6 minutes. Against the plan's budget table: six
adc runs 129 core minutes (budget 120), block benches about 12 (25), build and tests about 2
(10).

The run before, on commit 400c287 (pulse clock):

``taskset -c 0,1 bash .ci/run`` with CI=true and an empty HOME, in a fresh clone of commit
400c287 with the shared folder beside it and nothing else running on those two cores, took
6715 s (111.9 minutes) against the plan's 110. The build and tests took about 1.5 minutes
and the spec checks 6627 s. Sign-off ran two simulations at a time: the six adc runs in
three rounds of 34.7 to 36.0 (tt), 30.3 to 31.0 (ss_cold) and about 37 (ff_hot) minutes,
then the block benches in about 12 minutes. The run ended SIGNOFF FAIL only because four
pending rows of reported model rows covered nothing (sign-off does not fail a reported row
whose bench is missing); they were taken out of ``signoff/pending``. Every other figure was
as the hand runs above predicted.

Solver effect on a sweep slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck that ``signoff sim signoff/alnflash.toml adc_full --corner tt --samples 0`` wrote
for this tree (nominal devices, MOS kick compensation), run by hand to 440 ns, with the
waveforms written on the simulator's own points. The 20 cycles from 340 to 440 ns are group
0's firings at steps 26 to 45, in which the comparators of thresholds 5 to 9 flip. The
reference caps the step at 10 ps and keeps the default truncation-error factor. Four to
nine ngspice runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Settings
     - Points, iterations, CPU seconds
     - Worst difference of bus less own tap from the reference, first ns of each decision
     - Flip steps of the six comparators against the reference
   * - 10 ps, default factor (reference)
     - 45898, 118201, 1865
     -
     -
   * - 100 ps, factor 20
     - 6574, 26056, 493
     - 7.7 mV
     - all six the same; decisions at the flip step up to 234 ps apart
   * - 50 ps, factor 20 (the adc bench)
     - 10122, 33604, 432
     - 4.2 mV
     - three of six one step later
   * - 100 ps, factor 40
     - 5686, 22666, 459
     - 15.1 mV
     - five of six one step later

The held bus swings by about 25 mV up and 70 mV down within half a nanosecond of the
comparator clock's edge (the kick compensation's charge, then the draw of the 15 input
pairs), and the looser settings follow that swing with errors of several millivolts while
the comparators decide. On nominal devices every comparator's trip sits at the same place
against its quarter steps, so a small change moves several flips together; a trip's shift
cannot be read from the flips more finely than one step. The slice does not show the
solver's effect on a trip within 0.2 mV at the bench's settings, so that item stays open
(``signoff/pending``). The comparator bench alone shows 0.01 mV (row
comparator_solver_trip).

Block benches
~~~~~~~~~~~~~

Each helper run below is ``signoff sim signoff/alnflash.toml BENCH --corner
tt,ss_cold,ff_hot --samples 0`` with at most two runs of its own and up to ten ngspice runs
on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU minutes a corner
   * - comparator, with the 25-transistor cell
     - about 1.5
   * - comparator, 16 seeded samples at tt for the offset sigma
     - about 1.5 a sample
   * - tile
     - about 2
   * - dac, with the 9-transistor select driver
     - 2.0 to 2.3 (3.2 to 3.3 with the 17-transistor driver)
   * - aperture, with the DAC mode on the ladder and tap mux
     - about 1.5
   * - trip_shift (``make trip-shift``), with the 100 ps cap
     - 13.4 at tt, 13.6 at ss_cold, 14.5 at ff_hot
   * - offset, 16 seeded samples a corner (row comparator_offset_sigma), ``-j 2``
     - about 0.06 a sample; 30 s of wall time a corner
   * - por, four initial states, both ramps, and the dip to 0 V and to 0.5 V
     - under 0.1 a run; about a minute for the 20 runs of a corner at ``-j 2``

``signoff sim signoff/alnflash.toml offset --corner CORNER --samples 16 -j 2`` gave an
offset sigma of 6.98 mV at tt, 6.91 mV at ss_cold and 7.10 mV at ff_hot, over the same 16
seeds at each corner, for the 25-device comparator. With the output drivers (CI on commit
f13b03c) the same bench gives 7.11, 6.94 and 7.29 mV.

``make trip-shift`` on the tree with the MOS kick compensation gave these trips less their
taps (calibration mode) and calibration-to-conversion shifts, in mV at 0.625, 0.8 and
0.975 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip less tap
     - Calibration less conversion
   * - tt
     - -3.47, -3.59, -2.66
     - +0.19, -0.44, +0.75
   * - ss_cold
     - -7.16, -4.91, -6.41
     - +0.81, +1.44, +2.50
   * - ff_hot
     - +6.16, +0.97, +0.41
     - -0.88, -2.13, -0.06

The kick compensation was tuned on shortened trip_shift decks (calibration mode only, six or
seven bisection steps): about 70 minutes of CPU for the MOS capacitor family and 89 for the
timed variants, at most two runs at a time.

The tile bench with the array's clock load ran with ``signoff sim signoff/alnflash.toml tile
--corner tt,ss_cold,ff_hot -j 3`` and ``--corner ss_cold --at temp=125`` in about 4 minutes
of wall time, about 3 minutes of CPU a run, next to the two-CPU CI; the three driver
attempts ran the same at ss_cold, -40 and 125 C. ``signoff run signoff/alnflash_tile.toml``
on the same tree took about 8 minutes. The aperture bench with the drawn tiles' wire took
about 2 minutes a corner.

Tile decision on the array's clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs behind the present tile, comparator and clock tree, on the development machine
with six to ten ngspice runs at once. Every ``signoff sim`` command is on
``signoff/alnflash.toml`` unless it names the tile's own configuration.

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - CPU minutes a run
   * - ``adc_full --corner tt,ss_cold,ff_hot --samples 2 -j 6``
     - 6
     - 42 to 44
   * - ``signoff run signoff/alnflash_tile.toml`` (drc, lvs, pex, three tile runs)
     - 1
     - about 8 in all
   * - ``signoff sim signoff/alnflash_tile.toml tile --corner ...`` and ``tile --corner
       ss_cold --at temp=125``
     - 4
     - 2 to 3
   * - ``aperture --corner tt,ss_cold,ff_hot``
     - 3
     - about 2
   * - ``dac --corner tt,ss_cold,ff_hot``
     - 3
     - about 3
   * - ``comparator --corner tt,ss_cold,ff_hot`` and ``offset ... --samples 16``
     - 3 and 48
     - about 1.5, and under 0.1 a sample
   * - ``crossed/alnflash_crossed.toml`` tile, comparator, offset at the nine crossed corners
     - 9, 9 and 144
     - 2 to 3, about 1.5, under 0.1 a sample
   * - Copies of the ss_cold tile deck run by hand, with capacitors removed, devices resized
       or a clock buffer added in the extracted netlist
     - about 40
     - 2 to 3

CI as CI runs it, a fresh clone of commit 9985a3f with an empty HOME on all eight cores,
took 53 minutes of wall time and ended SIGNOFF OPEN on the macro and SIGNOFF PASS on the
tile, with the same figures as the runs above.

``signoff sim signoff/alnflash.toml trip_shift -j 3 --corner tt,ss_cold,ff_hot --samples 0
--at group=0 --at pair=0`` (the first half of ``make trip-shift``) on the same tree, three
runs on two cores in about 28 minutes of wall time, gave these trips less their taps
(calibration mode) and calibration-to-conversion shifts, in mV at 0.625, 0.8 and 0.975 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip less tap
     - Calibration less conversion
   * - tt
     - -2.84, -2.97, -4.91
     - +1.38, +1.75, +0.94
   * - ss_cold
     - -1.03, +0.03, -6.59
     - +2.19, +5.75, +1.38
   * - ff_hot
     - -0.41, -2.78, -5.53
     - +0.13, -0.31, +0.06

Crossed corners
~~~~~~~~~~~~~~~

``signoff sim crossed/alnflash_crossed.toml BENCH --corner ... --samples 0`` (``--samples
16`` for offset), outside CI, with the wall time of each command and how many runs it had
at once. Each shared the machine with two CI runs. The results are in
``doc/crossed_corners.rst``.

.. list-table::
   :header-rows: 1

   * - Bench, commit
     - Corners
     - Runs at once
     - Wall minutes
   * - aperture, 4735a28
     - 9
     - 3
     - about 10
   * - tile, 4735a28
     - 5
     - 3
     - about 3
   * - dac, 4735a28
     - 9
     - 2
     - about 24
   * - tile, f13b03c
     - 5
     - 2
     - about 4
   * - comparator, f13b03c
     - 9
     - 2
     - about 3
   * - offset, 16 samples, f13b03c
     - 9
     - 2
     - about 4
   * - por, present detector
     - 5
     - 7
     - under 1
   * - aperture, ece07f1
     - 9
     - 3
     - about 8
   * - dac, ece07f1
     - 9
     - 2
     - about 24

The present power-on reset detector was run with ``signoff sim signoff/alnflash.toml por
--schematic -j 7`` (38 runs, 10 s of wall time, 56 s of CPU, row por_startup_range
included) and on the locked and crossed corners with ``--at vdd=1.5 --at tramp=1m --at
temp=-40,27,125`` for the release supplies in the note on the power-on reset threshold,
each command within a minute of wall time.

The 2.4 by 0.35 um input pair (not taken, see the note on the comparator offset at 125 C
and 1.08 V) ran in a worktree: offset with 16 samples at 12 corners (``-j 5``, about 4
minutes), comparator at 12 corners, trip_shift at tt and ss_cold on the schematic tile
beside the present one (about 27 minutes of one core each), the tile's own configuration
with the drawn pair, the tile bench at the nine crossed corners, and ``adc_full --corner
tt,ss_cold,ff_hot --samples 2 -j 6``, about 75 minutes of one core a run. CI on 5a2348d
(fresh clone, ../shared beside it, empty HOME, eight cores) ran later that day in 83
minutes, exit 0, SIGNOFF OPEN on the macro and SIGNOFF PASS on the tile, with the same
figures as CI on 9985a3f. Its six adc runs took 71 to 73 minutes each against 42 to 44 on
earlier days for the same design, so the machine ran slower that day. About 230 hand
copies of the offset and comparator decks gave the device weights of that note.

Second revision
---------------

Whole ADC
~~~~~~~~~

The adc bench simulates 407 clock cycles (2.035 us): the 100 ns supply ramp and the
power-on reset (about 32 cycles at tt), the 8-cycle wait of the logic library and the
synchroniser, the three group sweeps of 85 cycles, the assignment and flush, and 52
cycles of conversion. The circuit holds 1782 MOSFETs, 1215 of them in the 45 comparators.
A profile of a running adc deck (perf, 30 s) put 80 % of the time in the PSP model's
evaluation, so the CPU time follows the number of device evaluations.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Samples
     - CPU minutes a run
   * - Slice of 20 cycles in the sweep of group 0 (550 to 650 ns), hand-run ngspice on the
       deck that ``signoff sim signoff/alnflash.toml adc_full --corner ss_cold`` wrote,
       truncation-error factor 20, eight runs on the machine
     - ss_cold
     - nominal
     - 3.5 for the 20 cycles (10.6 s a cycle, 53 time points a cycle and 7.1 Newton iterations a
       time point)
   * - Profile to 600 ns (supply ramp, reset, wait and 73 sweep cycles), factor 20, four
       runs on the machine
     - tt
     - 1
     - 10.3 (5363 time points, 5.7 iterations a point)
   * - The same profile with factor 40
     - tt
     - 1
     - 6.6 (2767 time points, 13.3 iterations a point)
   * - ``signoff sim signoff/alnflash.toml adc_full --corner tt --samples 0`` and ``--samples
       2``, and ``--corner ss_cold,ff_hot --samples 0``, factor 20, five runs on the
       machine
     - tt, ss_cold, ff_hot
     - nominal, 1, 2
     - tt 41, 40 and 41; ff_hot 39; ss_cold stopped at 911 ns after 37.5 ('timestep too
       small')
   * - The same at tt with the hold lag lengthened to 509 ps, factor 20, three and then six
       runs on the machine (twice, the second time with minbreak at 1 ps)
     - tt
     - nominal, 1, 2
     - all stopped with 'timestep too small', at 1286, 941 and 1676 ns, after 19 to 35
   * - The same with factor 40, hand-run ngspice on the decks, eight runs on the machine
     - tt
     - nominal, 1, 2
     - two stopped at 596 and 541 ns after 21 and 20, one ended by hand
   * - Back to the 256 ps hold lag, factor 30, three runs on the machine
     - tt
     - nominal, 1, 2
     - sample 1 stopped at 576 ns after 8, the other two ended by hand after 24
   * - ``signoff run signoff/alnflash.toml`` from ``.ci/run`` in a fresh clone, factor 20,
       the six adc runs beside the block benches on the machine
     - tt, ss_cold, ff_hot
     - 1, 2
     - tt 36.5 and 37.0; ff_hot 34.5 and 35.1; ss_cold 39.6, and sample 2 stopped at 641 ns
       after 10.5

The plan gives the whole-ADC run 20 minutes of one core at tt and 25 at every corner. At
the factor of 20 that the bench keeps, a run takes 35 to 41 minutes at every corner, about
twice the plan's budget (open in ``signoff/pending`` as adc_run_budget). The looser factors
of 30 and 40 ran faster but stopped with 'timestep too small' (see the note on it). The
adc bench's limit of 45 minutes leaves room for a full machine. CI used 206 minutes of CPU in all,
so on a machine with two cores, where the six adc runs go in three rounds, it would take
about 105 minutes.

Block benches
~~~~~~~~~~~~~

``signoff sim signoff/alnflash.toml comparator por ladder aperture dac tile --corner
tt,ss_cold,ff_hot --samples 0 -j 6`` (schematic, nominal devices, 24 runs with both ramps
of the por bench) took 12.1 minutes of CPU together and 2.3 minutes of wall time.

The trip_shift bench (``make trip-shift``, tt, nominal) took about 30 minutes of one core
with other runs on the machine, so CI does not run it.

DAC path experiments
~~~~~~~~~~~~~~~~~~~~

Each row below is the adc deck that ``signoff sim signoff/alnflash.toml adc_full --corner
tt --samples 0`` wrote, cut at 620 ns (the supply ramp, the reset, the wait and 77 cycles
of group 0's sweep) and run by hand with ngspice, with four to seven ngspice runs on the
machine. The note on the calibration bias gives what each change did to the bus.

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU minutes
   * - First cut
     - 10.5
   * - First cut with Gear integration
     - 8.2, stopped at 406 ns
   * - First select driver (26 devices) on all 25 lines
     - 15.9
   * - The same with the hold capacitor halved
     - stopped at 336 ns after 7.4
   * - First select driver on the quarter lines only
     - 12.9, stopped at 596 ns
   * - The same with the hold capacitor halved
     - 13.5
   * - First select driver on the quarter lines and a 12-device driver on the tile lines
     - 14.4
   * - The same with the hold capacitor halved
     - 14.6

The select drivers add about a third to the CPU time of a run. The 18-device driver of the
second revision adds 450 MOSFETs and removes 50 (the quarter-line inverters and the tile gates'
complement inverters), so the circuit holds 2182 MOSFETs against 1782.

With the select drivers
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2``, the
six runs at once beside block benches, eight to ten ngspice runs on the machine. A first
try had the driver's complement inverted (see the note on it) and is not counted.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - tt, samples 1 and 2
     - stopped at 996 and 1446 ns ('timestep too small')
   * - ss_cold, samples 1 and 2
     - stopped at 1056 and 596 ns
   * - ff_hot, sample 1
     - stopped at 931 ns
   * - ff_hot, sample 2
     - ended after about 50 minutes of wall time, about 52 of CPU

The same six with Gear integration: both tt runs stopped at 256 and 266 ns within 11
minutes, and the other four were ended by hand. The dac bench takes about 6 minutes of one
core at each corner with the select drivers, against 1.3 before.

CI
~~

``.ci/run`` builds the netlists and the logic library, runs the Python tests and the logic
testbench in its three configurations, and then ``signoff run`` on
``signoff/alnflash.toml``. In a fresh clone with an empty HOME, on the tree with the select
drivers, it took about 49 minutes of wall time on 8 cores and ended SIGNOFF OPEN; the spec
checks took 2809 s of it. The six adc runs start together with the block benches. Five of
them stop with 'timestep too small' at the same time points as the development runs above
(596 to 1446 ns), and sample 2 at ff_hot runs to the end in about 48 minutes.

Before the select drivers, the same command took 41.7 minutes of wall time and 206 minutes
of CPU, almost all of it in the six adc runs, which ended after 35 to 40 minutes.
