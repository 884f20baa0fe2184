alnflash aperture: sampling instant and pedestals of the input path at three levels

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
* wire of the 15 drawn tiles, from the extraction of one: 44 fF on cclk, 53 fF on the bus
.param tiles=15 cclk_wire=44f bus_wire=53f
cbuswire bus vss {tiles*bus_wire}
ccclkwire cclk vss {tiles*cclk_wire}
xlogicclk lclkin lclk vdda vss sg13g2_inv_1

* copy the mux in calibration mode, its DAC node fed from the ladder through the tap mux
* The copy has its own clock tree, loads and VIN pin, so the conversion copy's figures stay
* as they were.
rcalclk clksrc calclk 50
vrefpcal refpcal 0 {vrefp}
vrefncal refncal 0 {vrefn}
rrefpcal refpcal t80 10
rrefncal refncal t0 10

* ladder and tap mux
xsegment1 t0 t1 t2 t3 t4 vss ladder_segment
xsegment2 t4 t5 t6 t7 t8 vss ladder_segment
xsegment3 t8 t9 t10 t11 t12 vss ladder_segment
xsegment4 t12 t13 t14 t15 t16 vss ladder_segment
xsegment5 t16 t17 t18 t19 t20 vss ladder_segment
xsegment6 t20 t21 t22 t23 t24 vss ladder_segment
xsegment7 t24 t25 t26 t27 t28 vss ladder_segment
xsegment8 t28 t29 t30 t31 t32 vss ladder_segment
xsegment9 t32 t33 t34 t35 t36 vss ladder_segment
xsegment10 t36 t37 t38 t39 t40 vss ladder_segment
xsegment11 t40 t41 t42 t43 t44 vss ladder_segment
xsegment12 t44 t45 t46 t47 t48 vss ladder_segment
xsegment13 t48 t49 t50 t51 t52 vss ladder_segment
xsegment14 t52 t53 t54 t55 t56 vss ladder_segment
xsegment15 t56 t57 t58 t59 t60 vss ladder_segment
xsegment16 t60 t61 t62 t63 t64 vss ladder_segment
xsegment17 t64 t65 t66 t67 t68 vss ladder_segment
xsegment18 t68 t69 t70 t71 t72 vss ladder_segment
xsegment19 t72 t73 t74 t75 t76 vss ladder_segment
xsegment20 t76 t77 t78 t79 t80 vss ladder_segment
xswitch1 t1 t2 t3 t4 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl1 slb1 dacline vdda vss tap_switch
xswitch2 t5 t6 t7 t8 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl2 slb2 dacline vdda vss tap_switch
xswitch3 t9 t10 t11 t12 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl3 slb3 dacline vdda vss tap_switch
xswitch4 t13 t14 t15 t16 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl4 slb4 dacline vdda vss tap_switch
xswitch5 t17 t18 t19 t20 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl5 slb5 dacline vdda vss tap_switch
xswitch6 t21 t22 t23 t24 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl6 slb6 dacline vdda vss tap_switch
xswitch7 t25 t26 t27 t28 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl7 slb7 dacline vdda vss tap_switch
xswitch8 t29 t30 t31 t32 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl8 slb8 dacline vdda vss tap_switch
xswitch9 t33 t34 t35 t36 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl9 slb9 dacline vdda vss tap_switch
xswitch10 t37 t38 t39 t40 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl10 slb10 dacline vdda vss tap_switch
xswitch11 t41 t42 t43 t44 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl11 slb11 dacline vdda vss tap_switch
xswitch12 t45 t46 t47 t48 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl12 slb12 dacline vdda vss tap_switch
xswitch13 t49 t50 t51 t52 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl13 slb13 dacline vdda vss tap_switch
xswitch14 t53 t54 t55 t56 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl14 slb14 dacline vdda vss tap_switch
xswitch15 t57 t58 t59 t60 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl15 slb15 dacline vdda vss tap_switch
xswitch16 t61 t62 t63 t64 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl16 slb16 dacline vdda vss tap_switch
xswitch17 t65 t66 t67 t68 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl17 slb17 dacline vdda vss tap_switch
xswitch18 t69 t70 t71 t72 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl18 slb18 dacline vdda vss tap_switch
xswitch19 t73 t74 t75 t76 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl19 slb19 dacline vdda vss tap_switch
xswitch20 t77 t78 t79 t80 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl20 slb20 dacline vdda vss tap_switch
xswitch0 t0 t0 t0 t0 vdda vdda vdda vdda vss vss vss vss sl0 slb0 dacline vdda vss tap_switch
* DAC line: the 20 tiles' 5 fF shares of it
cdacline dacline vss 100f

* hold VIN steady, as in calibration
vcalvin calvinsrc 0 0.8
rcalvin calvinsrc calvin 50

* drive the copy in calibration mode from its own clock tree, with the same loads
vcalmode calmodein 0 0
xcalmodedrv calmode calmodein vdda vss sg13g2_inv_1
vvddclkcal vddclkcal 0 {vdd}
xcalclock calclk calhold calholdb calcclk callclk vddclkcal vss clock_tree
xcalmux calvin dacline calmode calhold calholdb calcclk calbus vdda vss input_mux
ccalinputs calbus vss 81f
ccalgates calcclk vss 158f
ccalbuswire calbus vss {tiles*bus_wire}
ccalcclkwire calcclk vss {tiles*cclk_wire}
xcallogicclk callclkin callclk vdda vss sg13g2_inv_1

* select 0.625 V (tile 3), 0.8 V (tile 10) and 0.975 V (tile 17) on quarter 3, three cycles each
* Each select is launched 0.2 ns after a falling clock edge from a logic inverter through a
* select driver. Quarter line 3 stays selected for nine cycles, within the driver's hold.
vsel0 selsrc0 0 pwl(0 {vdd})
xsel0 selin0 selsrc0 vdda vss sg13g2_inv_1
xsdrv0 selin0 sl0 slb0 vdda vss select_driver
csline0 sl0 vss 15f
csbline0 slb0 vss 15f
vsel1 selsrc1 0 pwl(0 {vdd})
xsel1 selin1 selsrc1 vdda vss sg13g2_inv_1
xsdrv1 selin1 sl1 slb1 vdda vss select_driver
csline1 sl1 vss 15f
csbline1 slb1 vss 15f
vsel2 selsrc2 0 pwl(0 {vdd})
xsel2 selin2 selsrc2 vdda vss sg13g2_inv_1
xsdrv2 selin2 sl2 slb2 vdda vss select_driver
csline2 sl2 vss 15f
csbline2 slb2 vss 15f
vsel3 selsrc3 0 pwl(0 {vdd} 3.70n {vdd} 3.80n 0 18.70n 0 18.80n {vdd})
xsel3 selin3 selsrc3 vdda vss sg13g2_inv_1
xsdrv3 selin3 sl3 slb3 vdda vss select_driver
csline3 sl3 vss 15f
csbline3 slb3 vss 15f
vsel4 selsrc4 0 pwl(0 {vdd})
xsel4 selin4 selsrc4 vdda vss sg13g2_inv_1
xsdrv4 selin4 sl4 slb4 vdda vss select_driver
csline4 sl4 vss 15f
csbline4 slb4 vss 15f
vsel5 selsrc5 0 pwl(0 {vdd})
xsel5 selin5 selsrc5 vdda vss sg13g2_inv_1
xsdrv5 selin5 sl5 slb5 vdda vss select_driver
csline5 sl5 vss 15f
csbline5 slb5 vss 15f
vsel6 selsrc6 0 pwl(0 {vdd})
xsel6 selin6 selsrc6 vdda vss sg13g2_inv_1
xsdrv6 selin6 sl6 slb6 vdda vss select_driver
csline6 sl6 vss 15f
csbline6 slb6 vss 15f
vsel7 selsrc7 0 pwl(0 {vdd})
xsel7 selin7 selsrc7 vdda vss sg13g2_inv_1
xsdrv7 selin7 sl7 slb7 vdda vss select_driver
csline7 sl7 vss 15f
csbline7 slb7 vss 15f
vsel8 selsrc8 0 pwl(0 {vdd})
xsel8 selin8 selsrc8 vdda vss sg13g2_inv_1
xsdrv8 selin8 sl8 slb8 vdda vss select_driver
csline8 sl8 vss 15f
csbline8 slb8 vss 15f
vsel9 selsrc9 0 pwl(0 {vdd})
xsel9 selin9 selsrc9 vdda vss sg13g2_inv_1
xsdrv9 selin9 sl9 slb9 vdda vss select_driver
csline9 sl9 vss 15f
csbline9 slb9 vss 15f
vsel10 selsrc10 0 pwl(0 {vdd} 18.70n {vdd} 18.80n 0 33.70n 0 33.80n {vdd})
xsel10 selin10 selsrc10 vdda vss sg13g2_inv_1
xsdrv10 selin10 sl10 slb10 vdda vss select_driver
csline10 sl10 vss 15f
csbline10 slb10 vss 15f
vsel11 selsrc11 0 pwl(0 {vdd})
xsel11 selin11 selsrc11 vdda vss sg13g2_inv_1
xsdrv11 selin11 sl11 slb11 vdda vss select_driver
csline11 sl11 vss 15f
csbline11 slb11 vss 15f
vsel12 selsrc12 0 pwl(0 {vdd})
xsel12 selin12 selsrc12 vdda vss sg13g2_inv_1
xsdrv12 selin12 sl12 slb12 vdda vss select_driver
csline12 sl12 vss 15f
csbline12 slb12 vss 15f
vsel13 selsrc13 0 pwl(0 {vdd})
xsel13 selin13 selsrc13 vdda vss sg13g2_inv_1
xsdrv13 selin13 sl13 slb13 vdda vss select_driver
csline13 sl13 vss 15f
csbline13 slb13 vss 15f
vsel14 selsrc14 0 pwl(0 {vdd})
xsel14 selin14 selsrc14 vdda vss sg13g2_inv_1
xsdrv14 selin14 sl14 slb14 vdda vss select_driver
csline14 sl14 vss 15f
csbline14 slb14 vss 15f
vsel15 selsrc15 0 pwl(0 {vdd})
xsel15 selin15 selsrc15 vdda vss sg13g2_inv_1
xsdrv15 selin15 sl15 slb15 vdda vss select_driver
csline15 sl15 vss 15f
csbline15 slb15 vss 15f
vsel16 selsrc16 0 pwl(0 {vdd})
xsel16 selin16 selsrc16 vdda vss sg13g2_inv_1
xsdrv16 selin16 sl16 slb16 vdda vss select_driver
csline16 sl16 vss 15f
csbline16 slb16 vss 15f
vsel17 selsrc17 0 pwl(0 {vdd} 33.70n {vdd} 33.80n 0 48.70n 0 48.80n {vdd})
xsel17 selin17 selsrc17 vdda vss sg13g2_inv_1
xsdrv17 selin17 sl17 slb17 vdda vss select_driver
csline17 sl17 vss 15f
csbline17 slb17 vss 15f
vsel18 selsrc18 0 pwl(0 {vdd})
xsel18 selin18 selsrc18 vdda vss sg13g2_inv_1
xsdrv18 selin18 sl18 slb18 vdda vss select_driver
csline18 sl18 vss 15f
csbline18 slb18 vss 15f
vsel19 selsrc19 0 pwl(0 {vdd})
xsel19 selin19 selsrc19 vdda vss sg13g2_inv_1
xsdrv19 selin19 sl19 slb19 vdda vss select_driver
csline19 sl19 vss 15f
csbline19 slb19 vss 15f
vsel20 selsrc20 0 pwl(0 {vdd})
xsel20 selin20 selsrc20 vdda vss sg13g2_inv_1
xsdrv20 selin20 sl20 slb20 vdda vss select_driver
csline20 sl20 vss 15f
csbline20 slb20 vss 15f
vqs0 qsrc0 0 pwl(0 {vdd})
xqs0 qin0 qsrc0 vdda vss sg13g2_inv_1
xqdrv0 qin0 ql0 qlb0 vdda vss select_driver mult=16
cqline0 ql0 vss 90f
cqbline0 qlb0 vss 90f
vqs1 qsrc1 0 pwl(0 {vdd})
xqs1 qin1 qsrc1 vdda vss sg13g2_inv_1
xqdrv1 qin1 ql1 qlb1 vdda vss select_driver mult=16
cqline1 ql1 vss 90f
cqbline1 qlb1 vss 90f
vqs2 qsrc2 0 pwl(0 {vdd})
xqs2 qin2 qsrc2 vdda vss sg13g2_inv_1
xqdrv2 qin2 ql2 qlb2 vdda vss select_driver mult=16
cqline2 ql2 vss 90f
cqbline2 qlb2 vss 90f
vqs3 qsrc3 0 pwl(0 {vdd} 3.70n {vdd} 3.80n 0 48.70n 0 48.80n {vdd})
xqs3 qin3 qsrc3 vdda vss sg13g2_inv_1
xqdrv3 qin3 ql3 qlb3 vdda vss select_driver mult=16
cqline3 ql3 vss 90f
cqbline3 qlb3 vss 90f

.control
set num_threads=1
save v(vdda) v(vddclk) v(hold) v(holdb) v(cclk) v(bus) i(vvddclk)
save v(calhold) v(calholdb) v(calcclk) v(calbus) v(dacline) v(t12) v(t40) v(t68)
echo "aperture: transient of ten cycles"
tran 5p 47.5n
let half = v(vdda)[0] / 2
let opening = v(vdda)[0] * 0.9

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

* pedestals of both modes
* Each bus is read 100 ps after its hold edge and, for the level it held, 100 ps before its
* holdb edge starts, since the sampling switch's channel couples the first part of that edge
* onto the bus. The calibration copy reads the third cycle of each tap. A DAC path that has
* not settled would read as pedestal against the tap, so its settling is printed apart.
meas tran vin_open_625 when v(holdb)=$&opening fall=1 td=5.5n
meas tran vin_open_800 when v(holdb)=$&opening fall=1 td=15.5n
meas tran vin_open_975 when v(holdb)=$&opening fall=1 td=25.5n
let before = vin_open_625 - 0.1n
meas tran vin_tracked_625 find v(bus) at=$&before
let before = vin_open_800 - 0.1n
meas tran vin_tracked_800 find v(bus) at=$&before
let before = vin_open_975 - 0.1n
meas tran vin_tracked_975 find v(bus) at=$&before
let pedestal_vin_625_mv = (flat_625 - vin_tracked_625) * 1000
let pedestal_vin_800_mv = (flat_800 - vin_tracked_800) * 1000
let pedestal_vin_975_mv = (flat_975 - vin_tracked_975) * 1000
meas tran cal_rise_625 when v(calhold)=$&half rise=1 td=15.5n
meas tran cal_open_625 when v(calholdb)=$&opening fall=1 td=15.5n
let read = cal_rise_625 + 0.1n
let before = cal_open_625 - 0.1n
meas tran cal_held_625 find v(calbus) at=$&read
meas tran cal_tracked_625 find v(calbus) at=$&before
meas tran tap_tracked_625 find v(t12) at=$&before
let pedestal_dac_625_mv = (cal_held_625 - cal_tracked_625) * 1000
let dac_settling_625_mv = (cal_tracked_625 - tap_tracked_625) * 1000
meas tran cal_rise_800 when v(calhold)=$&half rise=1 td=30.5n
meas tran cal_open_800 when v(calholdb)=$&opening fall=1 td=30.5n
let read = cal_rise_800 + 0.1n
let before = cal_open_800 - 0.1n
meas tran cal_held_800 find v(calbus) at=$&read
meas tran cal_tracked_800 find v(calbus) at=$&before
meas tran tap_tracked_800 find v(t40) at=$&before
let pedestal_dac_800_mv = (cal_held_800 - cal_tracked_800) * 1000
let dac_settling_800_mv = (cal_tracked_800 - tap_tracked_800) * 1000
meas tran cal_rise_975 when v(calhold)=$&half rise=1 td=45.5n
meas tran cal_open_975 when v(calholdb)=$&opening fall=1 td=45.5n
let read = cal_rise_975 + 0.1n
let before = cal_open_975 - 0.1n
meas tran cal_held_975 find v(calbus) at=$&read
meas tran cal_tracked_975 find v(calbus) at=$&before
meas tran tap_tracked_975 find v(t68) at=$&before
let pedestal_dac_975_mv = (cal_held_975 - cal_tracked_975) * 1000
let dac_settling_975_mv = (cal_tracked_975 - tap_tracked_975) * 1000

* difference of the modes, signed, at the level where it is largest
let pedestal_difference_mv = 0
foreach level 625 800 975
  let difference = pedestal_dac_{$level}_mv - pedestal_vin_{$level}_mv
  if abs(difference) > abs(pedestal_difference_mv)
    let pedestal_difference_mv = difference
  end
end
print pedestal_vin_625_mv pedestal_vin_800_mv pedestal_vin_975_mv
print pedestal_dac_625_mv pedestal_dac_800_mv pedestal_dac_975_mv
print dac_settling_625_mv dac_settling_800_mv dac_settling_975_mv
print pedestal_difference_mv
print hold_lead_ps hold_lag_ps cclk_delay_ps hold_skew_ps clock_tree_power_uw
.endc

.end
