alnflash aperture: sampling instant of the input path at three levels

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, clock tree on its own pin
vvdd vdda 0 {vdd}
vvddclk vddclk 0 {vdd}
vvss vss 0 0

* clock pin, 200 MHz through 50 ohm, rising edge n at 1 ns + n x 5 ns
vclk clksrc 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 2.4n 5n)
rclk clksrc clk 50

* input through 50 ohm
* Each level gets a flat cycle (the pedestal) and then a cycle with a 120 mV/ns ramp that
* crosses the level 0.2 ns after the clock edge. The ramp starts 1.45 ns early so that the
* track settles, which takes the 0.625 V ramp briefly below the 0.6 V input range.
vin vinsrc 0 pwl(0.00n 0.62500 3.00n 0.62500 3.10n 0.62500 8.00n 0.62500 8.10n 0.45100
+ 9.75n 0.45100 11.75n 0.69100 13.00n 0.69100 13.10n 0.80000 18.00n 0.80000 18.10n 0.62600
+ 19.75n 0.62600 21.75n 0.86600 23.00n 0.86600 23.10n 0.97500 28.00n 0.97500 28.10n 0.80100
+ 29.75n 0.80100 31.75n 1.04100)
rvin vinsrc vin 50

* DAC node parked on the VREFN pin
vrefn refn 0 {vrefn}
rdac refn dac 10

* conversion mode, cal driven low by a kit inverter
vcalin calin 0 {vdd}
xcaldrv cal calin vdda vss sg13g2_inv_1

* blocks under test
xclock clk hold holdb cclk lclk vddclk vss clock_tree
xmux vin dac cal hold holdb cclk bus vdda vss input_mux

* next stages
* 45 comparator inputs on the bus at about 1.8 fF each, estimated
cinputs bus vss 81f
* 45 comparator clock inputs on cclk at about 3.5 fF each
cgates cclk vss 158f
xlogicclk lclkin lclk vdda vss sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(vddclk) v(hold) v(holdb) v(cclk) v(bus) i(vvddclk)
echo "aperture: transient of seven cycles"
tran 5p 33.2n
let half = v(vdda)[0] / 2

* hold edges and held bus, level 0.625 V (edges 1 and 2), 0.8 V (3, 4), 0.975 V (5, 6)
* The bus is read 100 ps after each hold edge, before cclk rises, so that the kick
* compensation, which meets no firing comparator here, stays out of the reading.
meas tran hold_rise_1 when v(hold)=$&half rise=1 td=5.5n
meas tran hold_rise_2 when v(hold)=$&half rise=1 td=10.5n
meas tran hold_rise_3 when v(hold)=$&half rise=1 td=15.5n
meas tran hold_rise_4 when v(hold)=$&half rise=1 td=20.5n
meas tran hold_rise_5 when v(hold)=$&half rise=1 td=25.5n
meas tran hold_rise_6 when v(hold)=$&half rise=1 td=30.5n
let read_1 = hold_rise_1 + 0.1n
let read_2 = hold_rise_2 + 0.1n
let read_3 = hold_rise_3 + 0.1n
let read_4 = hold_rise_4 + 0.1n
let read_5 = hold_rise_5 + 0.1n
let read_6 = hold_rise_6 + 0.1n
meas tran flat_625 find v(bus) at=$&read_1
meas tran held_625 find v(bus) at=$&read_2
meas tran flat_800 find v(bus) at=$&read_3
meas tran held_800 find v(bus) at=$&read_4
meas tran flat_975 find v(bus) at=$&read_5
meas tran held_975 find v(bus) at=$&read_6

* clock order at the edge of cycle 4
meas tran cclk_rise when v(cclk)=$&half rise=1 td=20.5n
meas tran cclk_fall when v(cclk)=$&half fall=1 td=21.5n
meas tran hold_fall when v(hold)=$&half fall=1 td=21.5n
meas tran holdb_fall when v(holdb)=$&half fall=1 td=20.5n
meas tran clock_charge integ i(vvddclk) from=11n to=31n

* sampling instant against the hold edge
* The flat cycle's held value is taken off first, so charge injection does not read as time.
let slope = 0.12e9
let aperture_625_ps = (11.2e-9 + (held_625 - flat_625) / slope - hold_rise_2) * 1e12
let aperture_800_ps = (21.2e-9 + (held_800 - flat_800) / slope - hold_rise_4) * 1e12
let aperture_975_ps = (31.2e-9 + (held_975 - flat_975) / slope - hold_rise_6) * 1e12
let aperture_max = aperture_625_ps
if aperture_800_ps > aperture_max
  let aperture_max = aperture_800_ps
end
if aperture_975_ps > aperture_max
  let aperture_max = aperture_975_ps
end
let aperture_min = aperture_625_ps
if aperture_800_ps < aperture_min
  let aperture_min = aperture_800_ps
end
if aperture_975_ps < aperture_min
  let aperture_min = aperture_975_ps
end
let aperture_spread_ps = aperture_max - aperture_min
print aperture_625_ps aperture_800_ps aperture_975_ps aperture_spread_ps

* pedestals and clock order
let pedestal_625_mv = (flat_625 - 0.625) * 1000
let pedestal_975_mv = (flat_975 - 0.975) * 1000
let hold_lead_ps = (cclk_rise - hold_rise_4) * 1e12
let hold_lag_ps = (hold_fall - cclk_fall) * 1e12
let cclk_delay_ps = (cclk_rise - 21e-9) * 1e12
let hold_skew_ps = (holdb_fall - hold_rise_4) * 1e12
let clock_tree_power_uw = -clock_charge / 20e-9 * v(vddclk)[0] * 1e6
print pedestal_625_mv pedestal_975_mv
print hold_lead_ps hold_lag_ps cclk_delay_ps hold_skew_ps clock_tree_power_uw
.endc

.end
