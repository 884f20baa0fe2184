Power-on reset holds through a brown-out
========================================

The por bench now starts the block from four other states of its own nodes (delay node
charged with the output released, detector reading a good supply, output stage asserted
against a charged delay node, every node at half the supply) and drops the supply after
the release, for 1 us, to 0 V and to 0.5 V. It was run at each corner with
``signoff sim signoff/alnflash.toml por --corner CORNER --samples 0 --at state=1,2,3,4``.

.. list-table:: Releases counted by scripts/releases.py
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - States 1 to 4, 100 ns and 1 ms ramps
     - 1 each
     - 1 each
     - 1 each
   * - Supply to 0 V for 1 us
     - 2
     - 2
     - 2
   * - Supply to 0.5 V for 1 us
     - 1
     - 1
     - 1

Every start releases once, and a power cycle through 0 V releases once more. A dip to
0.5 V does not assert ``por_n``. The output simply follows the supply down, because the
detector's hysteresis device keeps the detect node low down to about 0.4 V, and the delay
capacitor's node sinks with the supply rather than discharging.

Consequence
-----------

The calibration lives in the logic on VDDD, so a dip on VDD alone leaves it valid once
the supply returns, and no new calibration is needed. The hazard is the crossing: during
the dip ``por_n`` sits at the dipped VDD, which the logic on a full VDDD reads as an
undefined level. A dip to 0.35 V gave a partial glitch on the recovery edge (``por_n`` at
0.50 V while VDD passed 0.85 V).

Status
------

Not mended. A brown-out detector that asserts ``por_n`` below the release threshold, or a
level shifter with a defined output when VDD is low, would answer it. The case stays as a
reported row (por_brownout) and in signoff/pending.
