Bootstrapped mux legs: pedestals apart and bootstrap devices overstressed
========================================================================

A first try at the revised input mux replaced the two transmission gates, node A and the
separate sampling switch by two bootstrapped 24 um NMOS sampling switches onto the bus, one
from VIN and one from the DAC node, each with a 0.43 pF bootstrap capacitor, a cascoded
gate pull-down driven from hold, and select devices on cal. The hold capacitor and the kick
compensation stayed. The cell grew from 11 to 39 devices. The aperture bench, extended with
the new figures, ran once at each corner (``signoff sim signoff/alnflash.toml aperture``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Target
   * - Aperture spread over 0.625 to 0.975 V
     - 3.45 ps
     - 7.67 ps
     - 1.83 ps
     - 10 ps
   * - Track time constant, worst level
     - 0.071 ns
     - 0.094 ns
     - 0.063 ns
     - 0.25 ns
   * - Tracking delay spread
     - 4.24 ps
     - 10.7 ps
     - 2.12 ps
     - 10 ps
   * - Gate fall, VIN and DAC leg
     - 35.0, 34.5 ps
     - 47.2, 46.4 ps
     - 34.2, 33.7 ps
     - 100 ps at ss_cold
   * - Pedestal difference between the legs
     - 3.43 mV
     - 1.27 mV
     - 5.77 mV
     - 0.2 mV
   * - Worst oxide voltage of the switch
     - 1.09 V
     - 1.09 V
     - 1.09 V
     - 1.32 V
   * - Worst oxide voltage of the other bootstrap devices
     - 1.49 V
     - 1.51 V
     - 1.62 V
     - 1.32 V

The speed targets were met, but two faults keep the cell out of the core. Each switch
injects 30 to 40 mV onto the bus as it opens, and the two sources answer that differently
during the 35 to 47 ps gate fall: VIN recovers through 50 ohm while the DAC node keeps its
dip on about 1 pF of DAC line. The pedestals therefore differ by 1.3 to 5.8 mV, which would
enter every calibrated trip as a bias, far beyond the 0.2 mV that the plan allows. As each
track phase starts, the bootstrap capacitor's bottom plate and the drive node are pulled
0.3 to 0.43 V below ground, which forward-biases the NMOS junctions on them and puts up to
1.62 V across the small select and start-up devices.

The first-cut mux (two transmission gates and one sampling switch shared by both modes, so
one pedestal for both) stays in the core. The next try needs much less channel charge in
the switch or a charge-cancelling dummy, and a bottom-plate clamp that keeps the nodes at or
above ground.
