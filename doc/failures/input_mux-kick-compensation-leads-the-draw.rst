Kick compensation from cclk returns its charge ahead of the draw
================================================================

The 11 fF capacitor from cclk to the bus left the trip of a comparator in its group's firing
pattern at -0.8, +3.2 and +7.0 mV from its tap at 0.625, 0.8 and 0.975 V at tt, -6.6 to
-1.0 mV at ss_cold and +9.8 to +12.0 mV at ff_hot (trip_shift testbench, nominal devices).
A fixed charge cannot follow the input pairs, whose draw grows with the bus less their
threshold. An NMOS capacitor of the input devices' length (0.5 um) was put in its place,
gate on the bus and source and drain on cclk. While cclk is low it is inverted with a
charge proportional to the bus less its threshold, and it gives that charge back to the
held bus as cclk rises.

Sized as the 15 input devices (21 um), and at 14 um, it put the trip more than 15.75 mV
below the tap at all three levels at tt. These runs used a shortened trip_shift deck in
calibration mode only, with a search of plus and minus 16 mV. The waveforms show the cause.
The channel empties as cclk passes the bus less one threshold, so with 14 um the held bus
rises by 44 mV (0.625 V) to 99 mV (0.975 V) at the cclk midpoint. The tails of the firing
comparators fall over the next 300 ps and the bus keeps falling for about 1 ns. The test
comparator decides 100 to 200 ps after the cclk midpoint, while the bus slews at 150 to
350 mV/ns, so only the part of the draw taken by then counts against the whole of the
returned charge. Sized down, the capacitor gave the following trips less tap (shortened deck,
1 mV steps, plus and minus 64 mV).

============================  ==================  ==================  ==================
Compensation                  tt                  ss_cold             ff_hot
============================  ==================  ==================  ==================
1.4 um and 11 fF              -7.5, -6.5, -2.5
2 um and 7.5 fF               -3.5, -2.5, -1.5    -4.5, -4.5, -7.5    +6.5, +1.5, -0.5
3.8 um alone                  +3.5, +1.5, -0.5    +1.5, +0.5, -3.5    +11.5, +3.5, -1.5
============================  ==================  ==================  ==================

A linear fit of these runs and the fixed capacitor's (residuals within 1.1 mV) finds no size
of the MOS capacitor, with a fixed capacitor from cclk of either sign or none, that holds all
nine cases within 3 mV. The best is about 6.4 mV. Uncompensated, the draw that the decision
sees is about 35 mV and flat with level at ff_hot, but grows by 5 mV from 0.625 to 0.975 V at
ss_cold and by 9 mV at tt. The returned charge grows by a factor of 1.6 to 2.2 over the same
range at every corner. The timing of the draw against the decision, and not its charge, sets
the level and corner dependence that remains.

With 3.8 um the shortened deck stopped at ff_hot with 'timestep too small' at 106 ns under
the trip_shift deck's 1 ns step cap, so the deck now caps the step at 100 ps.

The input mux now holds 2 um by 0.5 um and 7.5 fF, the pair with the least worst shift of
those run. With the 25-device comparator (the shortened runs above used the 27-device one),
the trip_shift testbench (``make trip-shift``) puts the trip at -3.5, -3.6 and -2.7 mV from the
tap at tt, -7.2, -4.9 and -6.4 mV at ss_cold and +6.2, +1.0 and +0.4 mV at ff_hot, against
3 mV. Calibration and conversion differ by at most 0.75 mV at tt, 2.5 mV at ss_cold and
2.1 mV at ff_hot. A compensation that returns its charge in step with the tails is still
needed, for example a dummy device per firing comparator whose source follows a replica of
the tail in antiphase, or a hold node shielded from the kick.
