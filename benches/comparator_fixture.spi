* comparator test fixture

* supplies, ramped from 0 V over 100 ns in the power-up case
Vsupply vdda 0 PWL(0 {vdd*(1-powerup)} 100n {vdd})
Vcomparator vdd_dut 0 PWL(0 {vdd*(1-powerup)} 100n {vdd})

* sampling control and comparator clock
Vclock clock_source 0 PULSE(0 {vdd} 1.2n 100p 100p 2.4n 5n)
Rclock clock_source clock_in 50
Xclock cclk clock_in vdda 0 sg13g2_buf_1
* spine segment next to the cell, about 60 um of metal 3
Cspine cclk 0 10f

* enable from the logic, launched on the falling edge
Venable enable_source 0 PWL(0 {vdd*(1-powerup)} {gate_time} {vdd*(1-powerup)} {gate_time+0.1n} 0)
Xenable en enable_source vdda 0 sg13g2_buf_1

* held input bus
* The inputs reach only NMOS gates, so they stay at their levels while the supply ramps.
Vbus bus_source 0 {cm+offset_try}
Rbus bus_source bus 100k
XChold bus 0 cap_cmim w=22.4u l=22.4u

* ladder tap, about 600 ohm Thevenin
* Vmemory adds the latch memory sequence: 10, -1, 10, -3, -10, 1, -10 and 3 mV of bus
* above tap, changed in the high phase after each decision.
Vtap tap_source tap_step PWL(0 {cm+overdrive} 2.7n {cm+overdrive} 2.8n {cm-overdrive} 7.7n {cm-overdrive} 7.8n {cm+overdrive} 12.7n {cm+overdrive} 12.8n {cm-overdrive} 17.7n {cm-overdrive} 17.8n {cm+overdrive})
Vmemory tap_step 0 PWL(0 {-10m*memory} 2.7n {-10m*memory} 2.8n {1m*memory} 7.7n {1m*memory} 7.8n {-10m*memory} 12.7n {-10m*memory} 12.8n {3m*memory} 17.7n {3m*memory} 17.8n {10m*memory} 22.7n {10m*memory} 22.8n {-1m*memory} 27.7n {-1m*memory} 27.8n {10m*memory} 32.7n {10m*memory} 32.8n {-3m*memory})
XRtap tap_source tap 0 rppd w=1u l=2.1u m=1 b=0
XCtap tap 0 cap_cmim w=25.8u l=25.8u

* device under test and its loads
* The clock and enable pins are read through zero-volt sources, because the cell draws
* part of its charge from them (en feeds the output buffers, clk the gated-off clear).
Vclock_pin cclk clock_pin 0
Venable_pin en enable_pin 0
Xdut bus tap clock_pin enable_pin q qb vdd_dut 0 comparator
Xload_q d_dummy q vdda 0 sg13g2_inv_1
Xload_qb d qb vdda 0 sg13g2_inv_1
