Power-on reset threshold at crossed corners
===========================================

At slow transistors with fast passives, 1.08 V and 125 C, the power-on reset never
releases. The por bench, run with ``make crossed-corners`` (configuration
crossed/alnflash_crossed.toml), counts 0 releases there for both ramps, from every initial
state and through the power cycle. A copy of its deck that ramps the supply to 1.5 V over
200 us gives the supply at which ``por_n`` rises:

.. list-table:: Release on a 200 us ramp to 1.5 V
   :header-rows: 1

   * - Corner
     - Release
   * - tt, 27 C
     - 0.893 V
   * - ss, wcs passives, -40 C
     - 0.938 V
   * - ff, bcs passives, 125 C
     - 0.907 V
   * - ss, bcs passives, -40 C
     - 1.002 V
   * - ss, bcs passives, 125 C
     - 1.271 V
   * - ff, wcs passives, -40 C
     - 0.696 V
   * - ff, wcs passives, 125 C
     - 0.755 V

Cause
-----

The detector's NMOS (0.3 by 14.4 um) must sink the current that the 1200 um rppd pull-up
passes before the detect node falls. The NMOS works in strong inversion near its
zero-temperature-coefficient point, so its current follows the transistor corner and the
pull-up's follows the resistor corner. The locked corners pair slow transistors with slow
passives, where the two shifts cancel and the release stays within 0.89 to 0.94 V. Crossed,
they add, and the release spreads from 0.70 to 1.27 V.

Tried
-----

A strong detector NMOS (2 by 2 um) releases at 0.30 to 0.55 V, where the threshold follows
the NMOS threshold voltage and its temperature slope, limited from below by the inverters.
A long PMOS pull-up in place of the resistor releases at 0.30 to 0.52 V, because the PMOS
is off at low supply and leaves the detect node low.

Status
------

Open. The release needs a threshold whose transistor and resistor terms are taken from the
same kind of device, or a reference. The case stays as a crossed-corner row in
signoff/pending.
