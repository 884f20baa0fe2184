Select driver's complement had the wrong polarity
=================================================

The first whole-ADC runs with the select drivers in the core (``signoff sim
signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2``) calibrated from a
DAC that did not follow the ladder. At tt the bus lay up to 212 mV from the selected tap at
the firing edges, and only 10 of the 45 comparators had a valid flip step. The dac bench of
the same netlist had shown the taps 3 to 8 mV below their static values.

The driver's complement output, which drives the PMOS halves of the tap gates, was taken
from an inverter on the driver's internal inverted input, so it followed the input instead
of opposing it. Every unselected quarter gate and tile gate then had its PMOS on, which tied
the taps of each tile together through its tile node and every tile node to the DAC line.
The standalone test of the driver had checked only the boosted line.

The complement inverter now takes the driver's input directly. With it the dac bench at tt
reads the bus within 1.13 mV of the selected tap.
