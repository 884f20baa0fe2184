One firing a step misses the DAC residual
=========================================

The dac bench holds one comparator on tap 40 (0.8 V), enabled in every firing cycle, so
that its kick on the bus and on its own tap is present at every decision. After four
settle cycles at step 27 it sweeps steps 28 to 52 one a cycle, then steps 53 to 60 two
cycles a step with the comparator firing in the second cycle only. The bus is read 100 ps
before the hold edge, against the selected tap in the same transient and against the
comparator's own tap (the bus less tap 40, less the static difference of the two taps).

With the 9-device select driver (MPD 16 um, MPI 16 um, MPK 12 um, MNP 24 um) and the input
mux as committed, ``signoff sim signoff/alnflash.toml dac --corner CORNER --samples 0``
prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``residual_mv``, bus less the selected tap
     - 0.24 mV
     - 3.01 mV
     - 0.118 mV
   * - ``residual_own_tap_mv``
     - 0.65 mV
     - 3.80 mV
     - 0.70 mV
   * - ``residual_two_cycles_mv``, worse of the two readings
     - 0.35 mV
     - 0.26 mV
     - 0.18 mV
   * - Line above VDD at the read
     - 0.44 to 0.45 V
     - 0.34 to 0.35 V
     - 0.51 to 0.55 V
   * - Input to VDD + 0.3 V, quarter line
     - 0.75 ns
     - 1.29 ns
     - 0.53 ns
   * - ``select_oxide_max_v``
     - 1.22 V
     - 1.11 V
     - 1.34 V

The driver of the previous revision (MPD 12 um, MPI 4 um, MPK 4 um, MNP 16 um) read 0.42 mV
at tt and 3.60 mV at ss_cold in the same bench. The one-cycle target of 0.1 mV is missed at
every corner, and the causes lie mostly outside the driver.

At ff_hot every step but the first is within 0.04 mV. Step 28 reads 0.118 mV because the
ladder is still recovering from the DAC's jump onto step 27 at the start of the bench (the
taps sit 6 mV below their static values there).

At tt and ss_cold the bench's own deck was run by hand with each select driver replaced by
ideal sources (the line at VDD plus a fixed lift, 30 ohm, no delay), without the firing
comparator, over steps 28 to 35 (``ngspice -b`` on a copy of the deck that
``signoff sim`` wrote). The worst bus less the selected tap was:

.. list-table::
   :header-rows: 1

   * - Ideal lift above VDD
     - tt
     - ss_cold
   * - 0.32 V
     -
     - 1.48 mV
   * - 0.45 V
     - 0.24 mV
     - 0.66 mV
   * - 0.80 V
     -
     - 0.25 mV

At tt 0.13 to 0.16 mV of the 0.24 mV lay across the DAC leg of the input mux, a
transmission gate with an unboosted gate. At ss_cold the level that the tap gates need is
above the plan's window of 0.5 V, and even 0.8 V leaves 0.25 mV. A faster driver can
therefore not reach 0.1 mV at tt or ss_cold while the DAC leg stays as it is.

The own-tap reading adds the ladder's response to the sweep. Every step draws the DAC's
charge from the ladder, and the taps sit up to 7 mV below their static values during the
sweep, by an amount that differs from tap to tap. Near the comparator's own tap (steps 36
to 44) the own-tap reading is 0.18 to 0.31 mV at tt and at most 0.09 mV at ff_hot, and it
follows the residual at ss_cold. The ladder is outside this change.

Two cycles a step, the fallback, brings the bus within 0.26 mV of the selected tap at
ss_cold (0.11 to 0.26 mV) and within 0.13 mV at tt. At tt the own-tap reading stays at up
to 0.35 mV, from the ladder, so the fallback alone does not meet 0.1 mV either.

The ff_hot oxide figure comes from the kick inverter. As the line falls on deselect, it
pulls the kick node about 25 mV below ground through CB, while the complement is already at
VDD. A copy of the ff_hot deck that printed every pair puts the pass device at 1.33 V (a
tile line dips 10 mV below ground as it discharges) and the boosted tap gates at 1.31 V at
most (quarter line 0 over tap 1 and over the tile node of tile 1).

A run of the same bench with the bootstrapped input mux then being drawn read 10.0 mV at
ss_cold and 0.21 mV at ff_hot, with the taps up to 23 mV below their static values at
ss_cold, so the figures must be taken again once that mux is in.
