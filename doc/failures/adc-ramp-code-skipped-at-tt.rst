Ramp skipped code 12 on one draw at tt
======================================

With the fixed 11 fF kick capacitor and a 100 ps cap, sample 1 at tt gave 15 ramp codes: the
ramp went from 11 straight to 13 between 0.906 and 0.919 V. The selected comparators
decided in conversion as calibration had recorded them, within the quarter step that the
bus read showed. Threshold 12 had taken a comparator
recorded 9.4 mV above it (cost 3, a tie with one 9.4 mV below, lower index first), and
threshold 13 one that tripped at about 0.919 V, so the code-12 bin was about 9 mV wide and
the half-LSB ramp stepped over it. Both tap-12 and tap-13 groups sat high because the
recorded trips averaged 4.4 mV above their taps with a spread of 10 mV.

With the MOS kick compensation and the 50 ps cap the mean at tt is -0.6 and +0.2 mV, and
both draws give 16 codes and 16 centres. The spread is still 8.7 to 9.5 mV, so a narrow bin
remains possible on other draws (row trip_spread, pending).
