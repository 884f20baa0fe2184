Hold lag shortened the track phase
==================================

The first clock tree delayed both edges with four inverters of L = 0.5 um. The aperture
testbench at tt showed cclk rising 1.1 ns after the clock pin, hold rising 880 ps ahead of
cclk, a hold lag of 780 ps and 203 uW in the tree. The DAC testbench then showed the bus settling through
only about 1.6 ns of each 5 ns cycle.

Every picosecond of hold lag comes out of the low phase, in which the bus tracks. The long
channel chains also drew crowbar current through their slow edges.

The rising path now uses two inverters of L = 0.25 um, and the falling path senses cclk with
two short inverters that drive the hold gates directly. The lag fell to 247 ps at tt and
178 ps at ff_hot, and hold now rose 386 ps and 304 ps ahead of cclk.

The two delay inverters on the rising path were later removed to save two sequential
transitions on every clock edge in the whole-ADC run. The NAND that starts cclk now takes
hold itself, so the three cclk driver stages alone set how far hold rises ahead of cclk. The
aperture testbench (``signoff sim signoff/alnflash.toml aperture --corner tt,ss_cold,ff_hot``) now
gives hold_lead_ps of 229, 351 and 170 and a lag of 256, 410 and 184 ps at tt, ss_cold and ff_hot.

