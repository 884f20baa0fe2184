DAC residual read after the charge injection
============================================

The first DAC testbench read the bus at the 50 % point of the rising hold edge and showed
about -11 mV after the 80 to 0 step with S = 2 at tt. Reading it as holdb fell through 90 %
of the supply still showed about -4 mV, while the bus 200 ps earlier sat 1.1 mV above the
tap.

The channel of the sampling NMOS couples the first tenth of the holdb edge onto the bus,
about 4 mV at tt, so both readings held charge injection as well as the settling error. The
injection is the same in calibration and conversion, because the switch is shared, so it
does not belong in the residual.

The bus is now read 100 ps before holdb falls through 90 % of the supply.
