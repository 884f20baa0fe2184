Design review
=============

The plan was reviewed before any design work, and its second revision after the first
cut had been measured. Each finding is kept here with the case that showed it, its
severity, the fix taken into the plan and the test or run that covers it now, or the
later work that will. A second reading of the first plan added R1 and R2. Figures name
the run that made them, and the run table gives their CPU time.

Findings on the first plan
--------------------------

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
       on a 50 ohm driven bus in conversion, so the kick moves the trip between the modes.
     - critical
     - One sampling switch, shared by both modes, holds the bus from before the comparators
       fire until after they reset. Exactly 15 comparators fire in both modes.
     - The trip_shift bench (``make trip-shift``, by hand, not in CI) finds one
       comparator's trip in both modes at 0.625, 0.8 and 0.975 V at tt, ss_cold and
       ff_hot on nominal devices. The shift between the modes was within 0.75 mV at tt,
       2.5 mV at ss_cold and 2.1 mV at ff_hot. Two groups, firing patterns and a project
       row are later work, listed in ``signoff/pending``.
   * - DR2
     - Groups decided after different histories on a slow DAC node, so recorded trips
       depended on the group by 1 to 6 mV.
     - major
     - Each group is swept on its own after four settle cycles. Ladder Thevenin resistance
       at most 1 kohm, DAC residual at most 0.1 mV.
     - The adc bench prints the bus error against the selected tap at each group's firings
       (bus_error_g0_mv to bus_error_g2_mv, worst as bus_error_mv, a reported row). The
       ladder bench prints thevenin_ohm (row ladder_thevenin).
   * - DR3
     - The agreement figure could not reach the unselected comparators on the same draw.
     - major
     - The core lists the comparator array first, and the agreement bench characterises
       every comparator by a parallel binary search.
     - The array is first in the core and the 45 comparators are first in the array. The
       agreement bench is later work (pending).
   * - DR4
     - Without a sampling switch each comparator samples at its own instant.
     - major
     - The shared sampling switch sets one instant, with a tracking-delay spread of at most
       10 ps.
     - The aperture bench prints aperture_spread_ps (row aperture_spread, pending).
   * - DR5
     - With RECAL tied low, random flip-flops at power-up leave the engine stuck or in DONE
       with random enables.
     - major
     - A power-on reset releases the engine once per supply ramp. Unused states restart,
       the selection is 15 indices, and the sum saturates.
     - The por bench (row por_startup), from four other initial states of its own nodes
       (row por_states), through a power cycle to 0 V (row por_power_cycle), and at 1.08
       and 1.32 V, -40 and 125 C on each corner (row por_startup_range). A dip to 0.5 V
       does not assert por_n (reported row por_brownout, pending). The adc bench starts
       from a supply ramp with RECAL low and prints por_release_ns. The logic testbench
       starts from scrambled registers.
   * - DR6
     - The run was too short for the centre codes, and the CI time did not close.
     - major
     - The adc run is sized from its event list and checks that it ends after the last
       code. CPU time a cycle is measured on a 20-cycle slice first.
     - The adc bench prints last_code_ns and run_end_ns and fails when the run is shorter.
       A 20-cycle slice at ss_cold took 10.6 s a cycle (run table).
   * - DR7
     - Falling-edge capture left about 1.5 ns for a decision.
     - major
     - The logic captures on the next rising edge, and CODE leaves 3 cycles after its
       sampling edge.
     - The adc bench prints capture_margin_ns (row capture_margin). The logic testbench
       checks the latency.
   * - DR8
     - The SNDR budget was not totalled.
     - major
     - Offset sigma at most 7.5 mV at every corner, aim 6 mV, and one budget table.
     - The model bench is later work (pending). The comparator bench's seeded search and
       the adc bench's trip_sigma_mv give the first figures.
   * - DR9
     - A latch-type clock gate costs about 23 fJ a cycle when off.
     - minor
     - 280 uW for the tree, sampling drive and gates, and 10 fJ a cycle for a gated-off
       comparator.
     - The clock tree has its own supply pin in the adc bench, which prints clock_tree_mw
       (row clock_tree_power). The comparator bench prints gated_fj (row
       comparator_gated).
   * - R1
     - Enables launched on the rising edge could pass an open enable latch and fire a group
       one cycle early.
     - critical
     - Every analog control is registered on the falling edge of CLK, and the clock gate
       is a plain gate.
     - The logic testbench checks that every control changes only after a falling edge.
       The run with the routed logic's delays waits for the logic's flow (pending).
   * - R2
     - With a 1 ms supply ramp the power-on reset releases below 1.08 V.
     - major
     - The engine waits 131072 cycles after the release before it sweeps (8 in the library
       of the whole-ADC run), enough for a release as low as 0.35 of the final supply.
     - The logic testbench runs the full wait. The por bench prints release_vdd.

Findings on the second revision
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - The core's supply net, named like the parameter vdd on a line of about 150 nodes,
       was cut loose by ngspice, so nothing analog was powered.
     - critical
     - No net is named after a parameter: vdda, vssa, refp and refn.
     - The adc bench prints idd_wait_ua and idd_sweep_ua, held above 2 uA and 50 uA by
       the rows analog_supply_wait and analog_supply_sweep.
   * - DR11
     - Transmission gates are in weak inversion at the bottom of the range at ss_cold.
     - critical
     - Bootstrapped mux legs and boosted tap-mux gates.
     - A select driver on each of the 25 tap-mux lines lifts the NMOS gates 0.34 to 0.55 V
       above VDD. Bootstrapped mux legs were tried three times and not taken (see the notes
       on them): the second try met the aperture targets (3.0, 5.7 and 1.6 ps) but its
       pedestals differ by 4.7 to 7.9 mV. The aperture and dac benches print the figures,
       and their rows are pending.
   * - DR12
     - The DAC path leaves a steady error of about 4 mV at tt.
     - major
     - Find the cause and remove it.
     - The dac bench's steady error was the ladder recovering from the bench's own 250 mV
       jump (see the note on it). The bench now sweeps one quarter tap a cycle, and the adc
       bench prints the bus error against the selected tap (bus_error_mv). The lag of the
       bus behind its tap in the sweep comes from the tap gates' NMOS halves near
       threshold, and the select drivers answer it.
   * - DR13
     - The whole-ADC run needed about 9 s of CPU a cycle and stopped early.
     - major
     - Revision 2's schedule, the supply connected, a 27-device comparator with a plain
       gate, a shorter clock tree and power-on reset, and a truncation-error factor of 20.
     - The run table gives the CPU time of each adc run. The comparator bench prints
       solver_trip_mv against a 10 ps cap and the default factor (row
       comparator_solver_trip, met since the step cap of DR24).
   * - DR14
     - Comparator offset sigma about 10 mV against 7.5 mV.
     - major
     - A longer input pair, cross-coupled devices above minimum length and a narrow tail.
     - The offset bench's search on 16 seeded samples at each corner (row
       comparator_offset_sigma): 7.06 mV at tt, 7.02 mV at ss_cold and 7.04 mV at ff_hot
       with the shorter latch devices (signoff sim, in the run table), and 7.78 to 7.86 mV at
       125 C and 1.08 V at three crossed corners (pending).
   * - DR15
     - References and VIN ahead of the supply forward-bias the switches.
     - minor
     - The adc bench ramps the references and VIN with the supply.
     - The adc bench.
   * - DR16
     - A firing group kicks the held bus by about 57 mV.
     - major
     - Equal firing counts in both modes, and a kick compensation capacitor from cclk to
       the bus (see the note on the kick of the firing group).
     - The trip_shift bench at 0.625 V (few of the others decide 1) and 0.975 V (most
       decide 1), with the other 14 of group 0 or of group 1 firing (``make
       trip-shift``).
   * - DR17
     - The DAC does not settle in one track phase.
     - major
     - A DAC time constant of at most 0.5 ns and boosted select lines.
     - Select drivers on the 25 lines and the hold capacitor halved to 0.24 pF. The dac
       bench fires one comparator on tap 40 at every step and prints residual_mv against
       the selected tap (row dac_residual: 0.224, 2.82 and 0.118 mV at tt, ss_cold and
       ff_hot) and residual_own_tap_mv against the firing comparator's own tap (row
       dac_residual_own_tap: 0.63, 3.57 and 0.70 mV), both pending, and the two-cycle
       fallback (0.35, 0.26 and 0.18 mV). The adc bench prints bus_error_mv.
   * - DR18
     - Firing counts matched for one group only.
     - major
     - Three groups of exactly 15, one comparator a tap.
     - The logic testbench checks the enable count of every calibration cycle.
   * - DR19
     - The run budget did not close.
     - major
     - The 45-comparator schedule, with the third revision's sweep of steps 6 to 74 in 219
       cycles.
     - The run table.
   * - DR20
     - The calibration-bias budget was overspent by its own targets.
     - major
     - 0.5 mV split into pedestal difference, DAC residual and firing pattern.
     - Later work. The aperture bench prints both modes' pedestals with their real source
       impedances (row pedestal_difference, pending).
   * - DR21
     - The bootstrapped VIN leg overstresses its oxide on a large step.
     - minor
     - The bootstrapped gate rises no faster than the bus follows.
     - The second try's stress bench (full-scale 97.65625 MHz sine, ff_hot) read 1.14 V on
       the switch but 1.49 V on a bootstrap device; that mux is not in the core. The dac
       bench prints select_oxide_max_v for every boosted device of the select drivers and
       tap gates (row select_oxide: 1.344 V at ff_hot, pending).
   * - DR22
     - Twelve comparators beyond the input range almost never serve.
     - major
     - 45 comparators, three on each threshold tap.
     - The array, logic and adc bench have 45 comparators. The centre_codes row, pending:
       16 and 16 of 16 at tt, 15 and 15 at ss_cold and 15 and 15 at ff_hot on the schematic
       tile (commit 6cae3f1), 14 and 14, 10 and 12, 15 and 15 on the drawn tile's
       extraction (commit eb8d84d), and 15 and 13, 12 and 12, 15 and 16 with the
       comparator's output drivers (commit f13b03c, CI). See the note on the drawn tile's
       wire in the whole ADC.
   * - DR23
     - Conversion can fire two comparators on one tap.
     - major
     - A tap moves at most 0.1 mV for one firing comparator, or a refinement pass.
     - The trip_shift bench's pair case fires a second comparator on the test tap in
       conversion, in place of the neighbouring threshold's (``make trip-shift``).

Findings on the third revision
------------------------------

DR24 to DR28 come from six whole-ADC runs of the second revision at three corners on two
draws and from the aperture bench. DR29 to DR33 come from a reading of the third revision.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR24
     - A Newton solve that diverged at a latch decision after a 355 ps step left NaN in
       every retry, and five of six adc runs stopped with 'timestep too small'.
     - critical
     - The adc bench caps its step, at 50 ps since one run of twelve still stopped under a
       100 ps cap.
     - The six adc runs at three corners on two draws (run table).
   * - DR25
     - The held bus swings by about 100 mV while the comparators decide, so trips sat up to
       12 mV from their taps on nominal devices and 14 mV on average with mismatch.
     - major
     - A kick compensation that tracks the level. An NMOS capacitor on the bus, driven from
       cclk, with a small fixed capacitor replaces the fixed 11 fF.
     - ``make trip-shift`` (three levels, three corners, nominal): worst trip less tap
       7.2 mV at ss_cold against 12.0 before and 3 mV planned. The adc bench prints
       trip_mean_mv, trip_spread_mv and each tap's mean shift (rows trip_mean and
       trip_spread, pending). Three attempts are recorded in the notes on the kick
       compensation.
   * - DR26
     - The DAC mode's pedestal was not measured, and the two modes' pedestals differ with
       level.
     - major
     - Matched bootstrapped legs, later work.
     - The aperture bench prints both modes' pedestals at three levels with their real
       source impedances (row pedestal_difference, pending: 2.2 to 4.0 mV against 0.2).
   * - DR27
     - The six adc runs would take about 120 minutes on two CPUs.
     - major
     - The step cap, the 6-to-74 sweep, and fewer devices: a 9-transistor select driver and
       a 25-transistor comparator take the whole ADC from 2157 MOSFETs to 1867.
     - The run table gives each adc run's CPU minutes and the CI time on two CPUs: 73.4
       minutes against 110 with the clock written without breakpoints (111.9 before), with
       runs of 20.8 to 23.9 minutes against 20 (open in ``signoff/pending`` as
       adc_run_budget). With the drawn tile's extraction a run takes about 47 minutes
       (2497 MOSFETs, commit eb8d84d, and 2767 with the comparator's output drivers,
       commit f13b03c). Merging the extraction's fingers (2137 MOSFETs) takes 19 % off a
       450 ns slice; a whole run took about 60 minutes on a slow day with the machine full.
   * - DR28
     - The first-cut input path's delay spread costs 7.7 dB at ss_cold.
     - major
     - The bootstrapped legs, later work.
     - The aperture bench (row aperture_spread, pending).
   * - DR29
     - A separate agreement bench would add a second transistor calibration on two draws.
     - critical
     - The agreement row reads adc.trip_error_lsb from the adc bench's own calibration.
     - The locked row reads the adc bench. The figure needs the model and stays pending.
   * - DR30
     - The run budget did not close from the measured rates.
     - major
     - Measure a slice before freezing the schedule, and aim at the kick so that neither
       fallback is needed.
     - Slices of 650 ns at ss_cold with each solver setting, and every adc run, in the run
       table. Neither fallback is built.
   * - DR31
     - The step cap was shown on one deck only, and the solver row on the comparator bench
       only.
     - major
     - Every CI deck ends with the cap, and the solver effect is shown on a whole-ADC slice.
     - The comparator bench compares its trip at the adc bench's settings with a 10 ps cap
       and the default factor (row comparator_solver_trip, met). A 20-cycle slice of the
       sweep at tt is compared with the same slice at a 10 ps cap (run table).
   * - DR32
     - A per-tap mean of three trips cannot be held to 3 mV with mismatch.
     - major
     - 3 mV holds on nominal devices at three levels, and with mismatch only the mean over
       all recorded trips is held to 3 mV.
     - The trip_shift bench, and the adc bench's trip_mean_mv (row trip_mean).
   * - DR33
     - A recorded spread above 7.5 mV breaks the budgets and the agreement row.
     - major
     - The recorded spread, quantisation taken out, at most 7.5 mV.
     - The adc bench's trip_spread_mv (row trip_spread, pending). The per-comparator
       difference against a characterisation alone waits for the model.
   * - Tile on the array's clock
     - Tile bench cclk load 150 fF against the array's 1.5 pF.
     - major
     - Less drawn wire on inner nodes and cclk, shorter latch, resized cclk driver.
     - Tile bench on the array's cclk load (rows tile_decision, tile_decision_ss_hot).
