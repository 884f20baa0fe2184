Power-on reset threshold over corners and temperature
=====================================================

The first power-on reset never released at slow transistors and 125 C with the supply at
1.08 V, both on the ss corner's own slow passives and on fast passives. The por bench
counted 0 releases there for both ramps, from every initial state and through the power
cycle, so the engine stayed in reset, RECAL could not start a calibration, and CAL_DONE
and CODE stayed low for as long as the supply was on. The locked corners run slow
transistors only at -40 C, so only the crossed-corner runs and a run of the ss corner at
125 C showed it.

The release supplies below are the por bench's release_vdd on a 1 ms ramp to 1.5 V
(``signoff sim`` with ``--at vdd=1.5 --at tramp=1m --at temp=-40,27,125`` on the locked and
crossed configurations).

.. list-table:: Release on a 1 ms ramp to 1.5 V, first detector
   :header-rows: 1

   * - Transistors, passives
     - -40 C
     - 27 C
     - 125 C
   * - tt, typical
     - 0.835 V
     - 0.888 V
     - 1.007 V
   * - ss, wcs
     - 0.921 V
     - 0.970 V
     - 1.094 V
   * - ff, bcs
     - 0.751 V
     - 0.805 V
     - 0.904 V
   * - ss, bcs
     - 0.992 V
     - 1.075 V
     - 1.269 V
   * - ff, wcs
     - 0.686 V
     - 0.712 V
     - 0.751 V

Cause
-----

The detector NMOS (0.3 by 14.4 um) must sink the current of the 1200 um rppd pull-up
before the detect node falls. With a narrow channel and the tap at 0.72 of the supply it
worked well above its zero-temperature-coefficient gate voltage, so its current fell as
the temperature rose while the pull-up's stayed put, and the release climbed by about
0.25 V from -40 to 125 C. Slow transistors, and fast passives that pass more pull-up
current, pushed it further up.

Fix
---

The detector NMOS is 0.85 by 14.4 um and the divider puts its gate at 0.59 of the supply,
so at the release it carries the pull-up current at its zero-temperature-coefficient gate
voltage and the release no longer moves with temperature. The divider legs were halved to
182 and 260 kohm so that the wider gate still follows a 100 ns ramp. On each corner's
own passives the release now moves with the transistor corner alone, 0.63 to 0.84 V, and
crossed passives move it by up to 0.1 V more.

.. list-table:: Release on a 1 ms ramp to 1.5 V, present detector
   :header-rows: 1

   * - Transistors, passives
     - -40 C
     - 27 C
     - 125 C
   * - tt, typical
     - 0.762 V
     - 0.749 V
     - 0.720 V
   * - ss, wcs
     - 0.842 V
     - 0.823 V
     - 0.800 V
   * - ff, bcs
     - 0.689 V
     - 0.677 V
     - 0.626 V
   * - ss, bcs
     - 0.882 V
     - 0.883 V
     - 0.896 V
   * - ff, wcs
     - 0.648 V
     - 0.619 V
     - 0.531 V
   * - sf, typical
     - 0.777 V
     - 0.760 V
     - 0.720 V
   * - fs, typical
     - 0.747 V
     - 0.737 V
     - 0.715 V

The row por_startup_range runs the por bench at 1.08 and 1.32 V and at -40 and 125 C on
each locked corner's transistors and passives, both ramps, and holds one release in all 24
cases. The first detector missed it at ss, 125 C and 1.08 V. The crossed corners hold it
as well (``make crossed-corners``).

Because the release now comes as low as 0.63 V at ff_hot, a 1 ms ramp to 1.32 V is at 0.8
of its final value 328 us after the release. The engine's power-up wait was doubled to
131072 cycles (655 us), so the sweep starts after a 1 ms ramp has ended for any release
above 0.35 of the final supply.

Tried
-----

A strong detector NMOS (2 by 2 um) released at 0.30 to 0.55 V, where the threshold follows
the NMOS threshold voltage and its temperature slope, limited from below by the inverters.
A long PMOS pull-up in place of the resistor released at 0.30 to 0.52 V, because the PMOS
is off at low supply and leaves the detect node low. A short detector (0.3 by 4 to 6 um)
at the same width-to-length ratio spreads 0.1 V more over the corners than the long one.
