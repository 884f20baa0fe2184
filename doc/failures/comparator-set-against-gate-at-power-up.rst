Comparator latch set against its gate at power-up
=================================================

The output latch of the comparator is a cross-coupled inverter pair with weak keepers.
The buffered core output decide_p sets q through M17, decide_n clears it through M19, and
M24 holds qb high and q low while en is low. In the first version of this latch, M17 went
straight to vss.

If the supply comes up while clk is held high and en is low, the tail and the reset
devices are off and the core outputs float, so the cross-coupled PMOS resolve them either
way. When outp ended low, M17 pulled qb low against M24 and q came up high, with both
devices conducting until the next low phase of the clock. A hand-run power-up at tt
(100 ns ramp, clock held high, 20 fF from outp to ground and from outn to vdd so that the
core resolves that way) gave q at 1.2 V and qb at 0.15 V. Without the added capacitors,
the core of the fixed cell resolved the other way on mismatch seeds 1 to 6. The
testbench's power-up case runs the clock, which resets the core outputs, so it does not
cover this case.

M18, an NMOS driven by en, now sits in series with M17 and opens the set path while the
gate is off, so nothing fights M24. The same hand-run case gives q at 0 V and qb at 1.2 V,
and the testbench's power-up case reads q low at tt, ss_cold and ff_hot.

In the 25-device cell the series device is gone. The output inverters that drive the set
and reset devices take their supply from en, so a gated-off comparator can never drive its
set input high, and the testbench's power-up case still reads q low at every corner.
