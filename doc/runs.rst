Run table
=========

Each row is one command as it was run on the development machine (8 cores), with the CPU
time of each ngspice run. ngspice runs on one thread, so its wall time and CPU time agree
within a few per cent, but a run is slower when the machine is full: the times below say
how many ngspice runs shared the machine. ``signoff sim`` runs are development runs, and
``signoff run`` is the sign-off that CI makes.

Whole ADC
---------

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
-------------

``signoff sim signoff/alnflash.toml comparator por ladder aperture dac tile --corner
tt,ss_cold,ff_hot --samples 0 -j 6`` (schematic, nominal devices, 24 runs with both ramps
of the por bench) took 12.1 minutes of CPU together and 2.3 minutes of wall time.

The trip_shift bench (``make trip-shift``, tt, nominal) took about 30 minutes of one core
with other runs on the machine, so CI does not run it.

DAC path experiments
--------------------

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

The select drivers add about a third to the CPU time of a run. The 18-device driver now in
the core adds 450 MOSFETs and removes 50 (the quarter-line inverters and the tile gates'
complement inverters), so the circuit holds 2182 MOSFETs against 1782.

With the select drivers
-----------------------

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
--

``.ci/run`` builds the netlists and the logic library, runs the Python tests and the logic
testbench in its three configurations, and then ``signoff run`` on
``signoff/alnflash.toml``. In a fresh clone with an empty HOME, on the tree with the select
drivers, it took about 49 minutes of wall time on 8 cores and ended SIGNOFF OPEN; the spec
checks took 2809 s of it. The six adc runs start together with the block benches. Five of
them stop with 'timestep too small' at the same time points as the development runs above
(596 to 1446 ns), and sample 2 at ff_hot runs to the end in about 48 minutes.

Before the select drivers, the same command took 41.7 minutes of wall time and 206 minutes
of CPU, almost all of it in the six adc runs, which ended after 35 to 40 minutes.
