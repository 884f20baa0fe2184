Select driver pulled its line below ground on deselect
=====================================================

The dac bench now prints the largest gate-to-source and gate-to-drain voltage of every
device on a boosted node (``select_oxide_max_v``). With the driver widened for speed (MPD
16 um, MPK 12 um, MNP 24 um, MPI still 4 um), ``signoff sim signoff/alnflash.toml dac
--corner ff_hot --samples 0`` printed 1.51 V, on the pass device MNP between its gate at
VDD and the quarter and tile lines.

On deselect the line discharges through MNP into the drive node, while the kick node only
falls once the complement has risen. The complement carries the PMOS gates of 20 tap
switches and was pulled up by a 4 um PMOS, so the kick fell after the line had reached
ground and pushed it to -0.18 V through CB. The same edge slightly forward-biases MNP's
source junction.

Three ways of ordering the deselect were tried in a standalone deck (one quarter-line
driver over 20 tap switches and one tile-line driver, 60 ns, ff_hot and ss_cold):

.. list-table::
   :header-rows: 1

   * - Driver
     - Line minimum, ff_hot
     - Level above VDD, ss_cold
     - Input to VDD + 0.3 V, ss_cold
   * - Kick from a NOR of the inverted input and the complement (11 devices)
     - 0 V
     - 0.35 V
     - 1.47 to 1.72 ns
   * - MPI widened to 12 um and MND narrowed to 1 um, so the line discharges later
     - 0 V
     - 0.35 V
     - 1.26 ns, with the line taking 2.0 ns to fall
   * - MPI widened to 16 um
     - 0 V
     - 0.35 V
     - 1.31 ns

The NOR puts two PMOS devices in series in the kick's pull-up and slows every select, and a
narrow MND leaves the old quarter gate on for 2 ns after the new one turns on, which
bridges neighbouring quarter taps. The driver keeps its 9 devices with MPI at 16 um. The
kick node still dips about 25 mV below ground as the line falls, so the kick inverter's
gate-to-drain voltage reaches VDD plus that dip at ff_hot. With this driver the dac bench
prints ``select_oxide_max_v`` 1.344 V at ff_hot.

A kick inverter driven from a separate weak inverter on the drive node (11 devices) was
also tried, so that the complement could fall early for the tap PMOS gates. It kicked
before the line had charged and lifted the quarter line only 0.29 V above VDD at ss_cold.

Followers on lineb and drive
----------------------------

A copy of the ff_hot deck that prints every oxide pair showed more than the kick dip above
1.32 V, all small excursions past a rail. The kick dip gave 1.344 V on every driver that was
deselected. The tile lines reached 1.330 V against VDD and the quarter lines 1.326 V, when the
falling nb at a select coupled the drive node 6 to 12 mV below ground through MPD and the line
followed through MNP. The kick pair of tile 15, which the bench never deselects, read 1.325 V.
In a standalone deck a quarter driver's kick pair reached 1.325 V at the start of a
deselect, when lineb fell about 6 mV below ground while the kick was still at VDD.

An 11-device driver was tried against these. MNU, a 2 um NMOS follower from VDD with its
gate on nb, lifted lineb to VDD less a threshold as nb rose, so the kick fell before the line
had discharged. MPI was narrowed from 16 um to 2 um, so that lineb covered its last few tens
of millivolts slowly and its shortfall from VDD stayed larger than the kick's dip. MNF, a
0.5 um follower from the input onto the drive node, started the drive up ahead of nb on
select. MNK was widened from 6 um to 9 um, so that the heavier lineb kept the kick behind the
charging line and the high level held.

With it, ``signoff sim signoff/alnflash.toml dac --corner CORNER --samples 0`` read as below
for each corner, with the 9-device driver in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``select_oxide_max_v``
     - 1.212 V (1.22)
     - 1.111 V (1.11)
     - 1.328 V (1.344)
   * - ``residual_mv``
     - 0.28 mV (0.24)
     - 4.41 mV (3.01)
     - 0.109 mV (0.118)
   * - ``residual_own_tap_mv``
     - 0.62 mV (0.65)
     - 5.49 mV (3.80)
     - 0.72 mV (0.70)
   * - Line above VDD at the read
     - 0.44 to 0.45 V (0.44 to 0.45)
     - 0.34 to 0.35 V (0.34 to 0.35)
     - 0.52 to 0.56 V (0.51 to 0.55)
   * - Input to VDD + 0.3 V, quarter line
     - 0.73 ns (0.75)
     - 1.26 ns (1.29)
     - 0.52 ns (0.53)

The row was not met, and the driver stays at 9 devices. At ff_hot the bench printed the kick
pair of the first quarter driver at 1.324 V, then the quarter lines against VDD at up to
1.326 V, and last the tile line of tile 8 against VDD at 1.328 V. At ss_cold the residual grew
by about half. The likely cause is the follower's threshold, highest at ss_cold, which leaves
more of lineb's rise to the narrow MPI and the PMOS halves of the old taps on for longer. No
run separated this.

The row's limit equals VDD at ff_hot, so any node of a boosted device that is held at a rail
and coupled past it by a fraction of a millivolt fails it. In a standalone deck of two
quarter-line drivers and two tile-line drivers over the ladder and its tap switches at ff_hot,
no choice of MPI (1 or 2 um), MNK (6 to 10 um), MNU (2 or 4 um) or MNF (0.5 or 1 um) brought
the largest pair below 1.3208 V. There the last millivolt came from the kick of a deselected
tile driver, which a neighbouring line's edge pulled below ground through the tap-switch gates
and CB. Closing the row needs the kick and line nodes held slightly above ground when low,
which sizing alone does not give.
