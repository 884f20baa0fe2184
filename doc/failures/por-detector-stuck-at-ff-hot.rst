Power-on reset detector stuck half way at ff_hot
================================================

The first detector took its hysteresis from a PMOS across part of the upper divider leg,
gated by the detector node. In hand-run transients with a 1 ms ramp at ff_hot, the block
drew 11 uA once released, and a variant with a long-channel inverter after the detector
released at 1.13 V, above the 1.08 V minimum supply. The long detector NMOS loses
mobility when hot, so it could not pull its node below about 0.4 V against the load
resistor, and the inverter after it sat half on. The low PMOS threshold at ff_hot also
let the feedback start before the trip. The hysteresis device is now an NMOS latch from
the detector node to ground, gated by the inverter output, so the node falls to ground as
soon as the inverter switches. The same ramp then released at 1.01 V with 4.2 uA static
current, and at 0.90 V once the divider had been retuned to centre the threshold.
