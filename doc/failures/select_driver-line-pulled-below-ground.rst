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
