The DAC bench's steady error at 0.8 V was the ladder recovering
===============================================================

The first dac bench showed the bus 4.2 mV below tap 41 (0.806 V) at tt with two cycles a
step, and 4.6 mV below tap 42 with one. Since more settling time did not help, the error
looked steady and its cause was left open.

A copy of that bench's deck (``signoff sim signoff/alnflash.toml dac --corner tt --samples
0``), run by hand with the tap, tile node, DAC line and node A saved, shows where the 4.2 mV
lies at the read point of the 40 to 41 step (51.05 ns):

.. list-table::
   :header-rows: 1

   * - Node
     - Voltage
     - Against the static tap
   * - tap 41 in the transient
     - 0.80311 V
     - -3.09 mV
   * - tile node
     - 0.80272 V
     - -3.48 mV
   * - DAC line
     - 0.80236 V
     - -3.84 mV
   * - node A
     - 0.80215 V
     - -4.05 mV
   * - bus
     - 0.80201 V
     - -4.19 mV

Three quarters of the error is the tap itself. The bench jumps the DAC from tap 1 (0.556 V)
to tap 40 at 28.8 ns, and the charge for the 250 mV step comes out of the ladder's 2 pF
decoupling capacitors. Tap 41 fell to 0.784 V and recovered slowly through the ladder
resistance: 0.793 V at 35 ns, 0.798 V at 40 ns, 0.800 V at 43 ns, 0.803 V at 51 ns and
0.804 V at 53 ns. The reading at 0.8 V was therefore taken on a ladder that had not
recovered from the bench's own jump, and a second cycle a step could not change that.

The rest, about 1.1 mV between the tap and the bus, is the lag of the DAC path, which the
calibration sweep does see (see the note on calibration bias). The bench now sweeps one
quarter tap a cycle from four settle cycles at its start step, as calibration does, and
reads the bus both against the tap in the same transient and against its static value.
