Run table
=========

Each row is one command as it was run on this project's development machine (8 cores), with
the CPU time of each ngspice run. ngspice runs on one thread, so its wall time and CPU time
agree within a few per cent. ``signoff sim`` runs are development runs, and ``signoff run``
is the sign-off that CI makes.

Block benches
-------------

All from ``signoff sim signoff/alnflash.toml tile comparator ladder aperture dac por
--corner tt,ss_cold,ff_hot -j 2`` (schematic, no mismatch), with the transient settings
of ``signoff/alnflash.toml`` (KLU, trapezoidal, ``xtrtol=7``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Samples
     - CPU minutes a run
   * - tile
     - tt, ss_cold, ff_hot
     - nominal
     - 2.6, 2.8, 2.0
   * - comparator
     - tt, ss_cold, ff_hot
     - nominal
     - 0.15, 0.18, 0.13
   * - ladder
     - tt, ss_cold, ff_hot
     - nominal
     - under 0.05
   * - aperture
     - tt, ss_cold, ff_hot
     - nominal
     - 0.1
   * - dac
     - tt, ss_cold, ff_hot
     - nominal
     - 1.2, 1.2, 0.9
   * - por (100 ns and 1 ms ramps)
     - tt, ss_cold, ff_hot
     - nominal
     - under 0.05

Whole ADC
---------

The adc bench simulates 822 clock cycles (4.21 us): the supply ramp, the power-on reset,
the 8-cycle wait of the bench's logic library, the 648-cycle sweep, the assignment, the
flush and 52 cycles of conversion.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Samples
     - CPU minutes
   * - Profile, hand-run ngspice on the deck that ``signoff sim`` wrote: supply ramp and
       10 clock cycles (150 ns), first settings (Gear, trtol cut to 1 by the XSPICE
       devices, step capped at 0.25 ns)
     - tt
     - 1
     - 3.8 (2320 accepted points, 10095 iterations)
   * - The same profile
     - ss_cold
     - 1
     - 5.0 (2400 accepted points, 10859 iterations)
   * - Slice of 90 cycles (550 ns), first settings
     - ss_cold
     - 1
     - stopped unfinished after 38
   * - The 150 ns profile with ``xtrtol=7``
     - tt
     - 1
     - 2.8 (1382 accepted points)
   * - ... and trapezoidal integration
     - tt
     - 1
     - 2.0 (1110 accepted points)
   * - ... and the step capped at 1 ns (the settings in use)
     - tt
     - 1
     - 1.4 (762 accepted points, 3831 iterations)
   * - Profile to 400 ns: the supply ramp, the power-on reset, the wait and the first
       cycles of the sweep, settings in use
     - tt
     - 1
     - 9.7 (4020 accepted points, 20941 iterations, about 65 points a clock cycle)
   * - The same with 100 ps bridge edges, and with looser abstol and vntol
     - tt
     - 1
     - 9.5 each, with the same number of time points
   * - ``signoff sim signoff/alnflash.toml adc --corner tt --samples 2`` (whole run, two
       mismatch samples in parallel)
     - tt
     - 2
     - unfinished: the bench's 120-minute limit at the time stopped both runs

   * - ``signoff sim signoff/alnflash.toml adc_full --corner tt --samples 0 --at
       tstop=8.5e-7`` (partial run, 150 cycles)
     - tt
     - nominal
     - about 25; calibration never started, see the note on the power-on reset
   * - Hand rerun of that deck to 450 ns with the reset and clock nodes saved
     - tt
     - nominal
     - about 11

The profiles were taken with five to eight other ngspice runs on the machine. At about
0.15 s a time point and 65 to 80 points a cycle, the 822-cycle run needs two to three hours
of one core, six to nine times the 20 minutes that the plan gives it. The adc bench therefore
stops at its 20-minute budget in CI, and its rows are open in ``signoff/pending`` until the
run is made faster. The note ``doc/failures/adc-run-cpu-time.rst`` gives the settings that
were tried.

CI
--

``.ci/run`` builds the netlists and the logic library (about 35 s), runs the Python tests
(about 20 s) and the logic testbench (about 1 minute), and then ``signoff run`` on
``signoff/alnflash.toml``. The block benches take under 3 minutes of wall time together,
and the six adc runs (three corners, two samples) stop at their 20-minute budget in
parallel, so CI takes about 27 minutes on 8 cores (the run of the final tree in a fresh
clone took 27 minutes).
