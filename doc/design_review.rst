Design review
=============

The design review of the plan found the faults below before any design work. Each is kept
with the case that showed it, its severity, the fix that was taken into the plan and the
test or run that covers it now, or the later work that will. A second reading of the plan
added the two cases R1 and R2. Figures name the run that made them (see the run table in
``doc/runs.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - 19 comparators fire on a bus driven from a kilo-ohm DAC node in calibration and 15
       fire on a 50 ohm driven bus in conversion, so the kick moves the trip by 5 to 20 mV
       between the two modes, and by a different amount at each common mode.
     - critical
     - One sampling switch, shared by both modes, holds the bus from before the comparators
       fire until after they reset. Calibration fires groups of 15, 14, 14 and 14.
     - Open. The bench that finds one comparator's trip under both firing patterns at
       three common modes is not written yet (listed in ``signoff/pending``). The
       centre_codes row covers the effect on the whole ADC.
   * - DR2
     - Groups decided after different histories on a slow DAC node, so recorded trips
       depended on the group by 1 to 6 mV.
     - major
     - Each group is swept on its own with S - 1 settle cycles before every decision.
       Ladder Thevenin resistance at most 1 kohm, tap gates at most 300 ohm, DAC residual
       at most 0.1 mV.
     - The adc bench prints the bus error against the ideal tap at each group's hold edges
       (bus_error_g0_mv to bus_error_g3_mv). The ladder bench prints thevenin_ohm and the dac
       bench the residual for S = 1 and S = 2.
   * - DR3
     - The agreement figure could not reach the unselected comparators on the same draw.
     - major
     - The core lists the comparator array first, and the agreement bench characterises
       every comparator by a parallel binary search.
     - The array is first in the core. The agreement bench is later work (pending).
   * - DR4
     - Without a sampling switch each comparator samples at its own instant, a spread of
       58 ps at tt and 229 ps at ss_cold.
     - major
     - The shared sampling switch sets one instant. Its tracking delay may vary at most
       10 ps over 0.6 to 1.0 V at ss_cold.
     - The aperture bench prints aperture_spread_ps.
   * - DR5
     - With RECAL tied low, random flip-flops at power-up leave the engine stuck or in DONE
       with random enables.
     - major
     - A power-on reset releases the engine once per supply ramp. Unused states restart,
       the selection is 15 indices, and the sum saturates.
     - The por bench (por_startup row). The adc bench starts from a VDD ramp with RECAL low;
       in its partial run at tt the reset never released inside the whole ADC (open, see the
       note on it). The logic testbench starts from random registers.
   * - DR6
     - The run was too short for the centre codes, and the CI time did not close.
     - major
     - The adc run is sized from its event list and checks that it ends after the last code.
       CPU time per cycle is measured on a 20-cycle slice at ss_cold first.
     - The adc bench prints last_code_ns and run_end_ns and fails when the run is shorter.
       The profiles and the run table are in ``doc/runs.rst``. The run needs two to three
       hours of one core, far over its 20-minute budget, so its rows are open until the run
       is made faster.
   * - DR7
     - Falling-edge capture left about 1.5 ns for a decision.
     - major
     - The logic captures on the next rising edge, and CODE leaves 3 cycles after its
       sampling edge.
     - The adc bench prints capture_margin_ns. The logic testbench checks the latency of 3.
   * - DR8
     - The SNDR budget was not totalled, and sigma 0.3 to 0.4 LSB leaves the stretch row out
       of reach.
     - major
     - Offset sigma at most 7.5 mV at every corner, aim 6 mV, and one budget table.
     - The model bench with every term on is later work (pending). The comparator bench and
       the adc bench's trip_sigma_mv give the first figures.
   * - DR9
     - A latch-type clock gate costs about 23 fJ a cycle when off, so 57 gates took more than
       their budget.
     - minor
     - 280 uW for the tree, sampling drive and gates, and 10 fJ a cycle for a gated-off
       comparator.
     - The clock tree has its own supply pin in the adc bench, which prints clock_tree_mw
       beside analog_power_mw. The comparator bench prints gated_fj.
   * - R1
     - Comparators fire about 0.7 ns after CLK rises, so their enable latches stay open
       until then. Enables launched on the same rising edge can pass the open latch and fire
       a group one cycle early on the old bus value, leaving three groups invalid.
     - critical
     - Every control for the analog (enables, tap selects and the input-mux select) is
       registered on the falling edge of CLK.
     - The logic testbench checks that every control changes only after a falling edge,
       and the d_cosim smoke deck measures each control's lag after the falling pin edge.
       The simulation with the routed logic's shortest and longest output delays waits for
       the logic's flow (pending).
   * - R2
     - With a 1 ms supply ramp the power-on reset must release below 1.08 V, so calibration
       would run and finish near 0.95 V and be kept at 1.2 V.
     - major
     - After the power-on reset releases, the engine waits 65536 cycles (328 us) before it
       sweeps. The wait is a parameter, shortened to 8 cycles only in the library that the
       whole-ADC transistor run uses.
     - The logic testbench runs the full wait. The por bench prints release_vdd for the
       1 ms ramp.
