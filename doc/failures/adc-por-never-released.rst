Power-on reset never released inside the whole ADC
==================================================

A partial run of the adc bench at tt without mismatch (150 clock cycles) never raised the
input-mux select, so calibration never started. por_n stayed at 25 mV to the end of the
run while the logic clock swung rail to rail, although the same power-on reset released
at 272 ns in its own testbench with the same ramp.

The analog supply of the core was not connected. The core's instance line carried about
150 nodes, and ngspice 45 replaces a node from the 100th position on whose name equals a
``.param`` name by a new local node, without a message. The supply net was named vdd like
the corner parameter, so every comparator, tap switch, mux and the power-on reset inside
the core ran from a floating net that sat near 0.6 V. That is also why the comparator
latches sat at 0.34 V.

No net in the levels above or in the benches is named after a parameter any more: the
analog supply is vdda, its ground vssa, and the reference nets refp and refn. The adc
bench prints the analog supply current before the sweep (idd_wait_ua) and during it
(idd_sweep_ua), and two rows of the project's configuration hold them above 2 uA and 50 uA.
In the first run with the renamed nets (``signoff sim signoff/alnflash.toml adc_full
--corner tt --samples 0 --at tstop=6e-7``) the power-on reset released at 272 ns and the
sweep started 70 ns later.
With the reset's delay capacitor later halved to 0.25 pF, it releases at 161 ns in the
whole-ADC run at tt on nominal devices and at 157 and 159 ns on the two mismatch samples.
