Quarter lines too slow for the calibration step
===============================================

Each quarter line of the tap mux drives one 24 um transmission gate in each of the 21 tap
switches, about 1 pF with its wire. The first core drove the complements with
``sg13g2_inv_2`` and the logic drove the lines with ``sg13g2_buf_1``. In the DAC bench a
``sg13g2_buf_1`` took about 5 ns to swing such a line, a whole calibration cycle.

The logic now drives the four quarter lines with ``sg13g2_buf_8`` and the core makes the
complements with ``sg13g2_inv_8``.
