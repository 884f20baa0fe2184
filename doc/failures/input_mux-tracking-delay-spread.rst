Tracking delay of the input path depends on level
=================================================

The aperture testbench ramps VIN at 120 mV/ns through 0.625, 0.8 and 0.975 V and finds the
effective sampling instant from the held bus, with the flat-input pedestal removed. With a
48 um VIN gate and a 32 um sampling switch, both transmission gates, the instant lies 207 to
330 ps before the hold edge at tt. The spread is 123 ps at tt, 477 ps at ss_cold and 14 ps at
ff_hot, against 10 ps.

The cause is the on-resistance of the two gates, which changes by a factor of two or more
over the input range and multiplies the 0.7 pF of the bus. At ss_cold the 0.6 V end of the
range falls into the weak-inversion zone of both devices.

No fix is in this first cut. Widening the gates only scales the spread down slowly, because
their junctions add to the bus. A bootstrapped sampling switch, whose gate follows the input,
holds the gate drive constant and is the expected fix.
