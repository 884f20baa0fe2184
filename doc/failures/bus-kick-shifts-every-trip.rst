Kick of the firing group shifted every trip by about one LSB
============================================================

In the first whole-ADC runs on 45 comparators, every recorded trip sat well above its tap.
On mismatch sample 2 at tt (``signoff sim signoff/alnflash.toml adc_full --corner tt
--samples 2``, read from its partial waveforms) the 30 flip steps of groups 0 and 1 gave
trips from 3 mV below to 41 mV above their taps, 22 mV above on average. The trip
testbench (trip_shift, nominal devices) found the same shift without mismatch: 16 mV at
0.625 V, 19 mV at 0.8 V and 22 mV at 0.975 V.

As the comparator clock rises, each enabled input pair forms its channel and draws its
inversion charge from the held bus, about 1.9 fC for a 1.4 um by 0.5 um device. Fifteen
firing comparators pull the bus down by 60 to 80 mV while they decide, and each tap, with
one firing comparator on 2 pF, moves by about 1 mV. The shift is the same in calibration
and conversion, but it is common to all comparators, so the three comparators on the
lowest threshold all trip between 0.64 and 0.65 V and none can serve the 0.625 V threshold within the
half LSB that the code centre at 0.6375 V needs.

The input mux now holds an 11 fF kick compensation capacitor (cap_cmim, 2.7 um square)
from cclk to the bus. As cclk rises it returns about the charge that the 15 input pairs
draw. In the trip testbench at threshold 1 an ideal 24 fF capacitor moved the shift from
16.3 mV below to 17.9 mV above, and 48 fF to beyond 32 mV, so the shift falls by about
1.4 mV a femtofarad and 11 fF brings it near zero. The capacitor is sized for the 15
comparators that fire in every cycle of both modes, so it adds no difference between
them.

With the capacitor in place the trip testbench (``make trip-shift``, tt, nominal devices)
found the test comparator 0.16 mV below its tap at 0.625 V, 3.2 mV above at 0.8 V and 6.0 mV
above at 0.975 V in calibration, and the trip in conversion within 0.32 mV of it at all three.
