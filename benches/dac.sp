alnflash dac: residual of the calibration DAC at the hold edge

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vdda 0 {vdd}
vvss vss 0 0

* reference pins through 10 ohm
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp t80 10
rrefn refn t0 10

* clock pin, 200 MHz through 50 ohm, rising edge n at 1 ns + n x 5 ns
vclk clksrc 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 2.4n 5n)
rclk clksrc clk 50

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
xswitch1 t1 t2 t3 t4 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl1 slb1 dac vdda vss tap_switch
xswitch2 t5 t6 t7 t8 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl2 slb2 dac vdda vss tap_switch
xswitch3 t9 t10 t11 t12 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl3 slb3 dac vdda vss tap_switch
xswitch4 t13 t14 t15 t16 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl4 slb4 dac vdda vss tap_switch
xswitch5 t17 t18 t19 t20 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl5 slb5 dac vdda vss tap_switch
xswitch6 t21 t22 t23 t24 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl6 slb6 dac vdda vss tap_switch
xswitch7 t25 t26 t27 t28 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl7 slb7 dac vdda vss tap_switch
xswitch8 t29 t30 t31 t32 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl8 slb8 dac vdda vss tap_switch
xswitch9 t33 t34 t35 t36 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl9 slb9 dac vdda vss tap_switch
xswitch10 t37 t38 t39 t40 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl10 slb10 dac vdda vss tap_switch
xswitch11 t41 t42 t43 t44 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl11 slb11 dac vdda vss tap_switch
xswitch12 t45 t46 t47 t48 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl12 slb12 dac vdda vss tap_switch
xswitch13 t49 t50 t51 t52 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl13 slb13 dac vdda vss tap_switch
xswitch14 t53 t54 t55 t56 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl14 slb14 dac vdda vss tap_switch
xswitch15 t57 t58 t59 t60 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl15 slb15 dac vdda vss tap_switch
xswitch16 t61 t62 t63 t64 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl16 slb16 dac vdda vss tap_switch
xswitch17 t65 t66 t67 t68 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl17 slb17 dac vdda vss tap_switch
xswitch18 t69 t70 t71 t72 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl18 slb18 dac vdda vss tap_switch
xswitch19 t73 t74 t75 t76 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl19 slb19 dac vdda vss tap_switch
xswitch20 t77 t78 t79 t80 ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3 sl20 slb20 dac vdda vss tap_switch
xswitch0 t0 t0 t0 t0 vdda vdda vdda vdda vss vss vss vss sl0 slb0 dac vdda vss tap_switch
* DAC line: 600 um of Metal3 at 0.15 fF/um
cdacline dac vss 90f

* input mux in calibration mode, clock tree
vcalin calin 0 0
xcaldrv cal calin vdda vss sg13g2_inv_1
vvin vinsrc 0 0.8
rvin vinsrc vin 50
xmux vin dac cal hold holdb cclk bus vdda vss input_mux
xclock clk hold holdb cclk lclk vdda vss clock_tree
xlogicclk lclkin lclk vdda vss sg13g2_inv_1

* next stages
* 45 comparator inputs on the bus at about 1.8 fF each, estimated
cinputs bus vss 81f
* 45 comparator clock inputs on cclk at about 3.5 fF each
cgates cclk vss 158f

* calibration pattern: nothing selected, 4 settle cycles at step 27, then steps 28 to 52, one a cycle
* Each select is launched 0.2 ns after the falling clock edge from an inverter of the logic's
* output kind, and drives its line through a select driver as in the core.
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
vsel3 selsrc3 0 pwl(0 {vdd})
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
vsel7 selsrc7 0 pwl(0 {vdd} 3.70n {vdd} 3.80n 0 28.70n 0 28.80n {vdd})
xsel7 selin7 selsrc7 vdda vss sg13g2_inv_1
xsdrv7 selin7 sl7 slb7 vdda vss select_driver
csline7 sl7 vss 15f
csbline7 slb7 vss 15f
vsel8 selsrc8 0 pwl(0 {vdd} 28.70n {vdd} 28.80n 0 48.70n 0 48.80n {vdd})
xsel8 selin8 selsrc8 vdda vss sg13g2_inv_1
xsdrv8 selin8 sl8 slb8 vdda vss select_driver
csline8 sl8 vss 15f
csbline8 slb8 vss 15f
vsel9 selsrc9 0 pwl(0 {vdd} 48.70n {vdd} 48.80n 0 68.70n 0 68.80n {vdd})
xsel9 selin9 selsrc9 vdda vss sg13g2_inv_1
xsdrv9 selin9 sl9 slb9 vdda vss select_driver
csline9 sl9 vss 15f
csbline9 slb9 vss 15f
vsel10 selsrc10 0 pwl(0 {vdd} 68.70n {vdd} 68.80n 0 88.70n 0 88.80n {vdd})
xsel10 selin10 selsrc10 vdda vss sg13g2_inv_1
xsdrv10 selin10 sl10 slb10 vdda vss select_driver
csline10 sl10 vss 15f
csbline10 slb10 vss 15f
vsel11 selsrc11 0 pwl(0 {vdd} 88.70n {vdd} 88.80n 0 108.70n 0 108.80n {vdd})
xsel11 selin11 selsrc11 vdda vss sg13g2_inv_1
xsdrv11 selin11 sl11 slb11 vdda vss select_driver
csline11 sl11 vss 15f
csbline11 slb11 vss 15f
vsel12 selsrc12 0 pwl(0 {vdd} 108.70n {vdd} 108.80n 0 128.70n 0 128.80n {vdd})
xsel12 selin12 selsrc12 vdda vss sg13g2_inv_1
xsdrv12 selin12 sl12 slb12 vdda vss select_driver
csline12 sl12 vss 15f
csbline12 slb12 vss 15f
vsel13 selsrc13 0 pwl(0 {vdd} 128.70n {vdd} 128.80n 0)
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
vsel17 selsrc17 0 pwl(0 {vdd})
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
vqs0 qsrc0 0 pwl(0 {vdd} 28.70n {vdd} 28.80n 0 33.70n 0 33.80n {vdd} 48.70n {vdd} 48.80n 0 53.70n 0 53.80n {vdd} 68.70n {vdd} 68.80n 0 73.70n 0 73.80n {vdd} 88.70n {vdd} 88.80n 0 93.70n 0 93.80n {vdd} 108.70n {vdd} 108.80n 0 113.70n 0 113.80n {vdd} 128.70n {vdd} 128.80n 0 133.70n 0 133.80n {vdd})
xqs0 qin0 qsrc0 vdda vss sg13g2_inv_1
xqdrv0 qin0 ql0 qlb0 vdda vss select_driver mult=16
cqline0 ql0 vss 90f
cqbline0 qlb0 vss 90f
vqs1 qsrc1 0 pwl(0 {vdd} 33.70n {vdd} 33.80n 0 38.70n 0 38.80n {vdd} 53.70n {vdd} 53.80n 0 58.70n 0 58.80n {vdd} 73.70n {vdd} 73.80n 0 78.70n 0 78.80n {vdd} 93.70n {vdd} 93.80n 0 98.70n 0 98.80n {vdd} 113.70n {vdd} 113.80n 0 118.70n 0 118.80n {vdd} 133.70n {vdd} 133.80n 0 138.70n 0 138.80n {vdd})
xqs1 qin1 qsrc1 vdda vss sg13g2_inv_1
xqdrv1 qin1 ql1 qlb1 vdda vss select_driver mult=16
cqline1 ql1 vss 90f
cqbline1 qlb1 vss 90f
vqs2 qsrc2 0 pwl(0 {vdd} 3.70n {vdd} 3.80n 0 23.70n 0 23.80n {vdd} 38.70n {vdd} 38.80n 0 43.70n 0 43.80n {vdd} 58.70n {vdd} 58.80n 0 63.70n 0 63.80n {vdd} 78.70n {vdd} 78.80n 0 83.70n 0 83.80n {vdd} 98.70n {vdd} 98.80n 0 103.70n 0 103.80n {vdd} 118.70n {vdd} 118.80n 0 123.70n 0 123.80n {vdd} 138.70n {vdd} 138.80n 0 143.70n 0 143.80n {vdd})
xqs2 qin2 qsrc2 vdda vss sg13g2_inv_1
xqdrv2 qin2 ql2 qlb2 vdda vss select_driver mult=16
cqline2 ql2 vss 90f
cqbline2 qlb2 vss 90f
vqs3 qsrc3 0 pwl(0 {vdd} 23.70n {vdd} 23.80n 0 28.70n 0 28.80n {vdd} 43.70n {vdd} 43.80n 0 48.70n 0 48.80n {vdd} 63.70n {vdd} 63.80n 0 68.70n 0 68.80n {vdd} 83.70n {vdd} 83.80n 0 88.70n 0 88.80n {vdd} 103.70n {vdd} 103.80n 0 108.70n 0 108.80n {vdd} 123.70n {vdd} 123.80n 0 128.70n 0 128.80n {vdd} 143.70n {vdd} 143.80n 0)
xqs3 qin3 qsrc3 vdda vss sg13g2_inv_1
xqdrv3 qin3 ql3 qlb3 vdda vss select_driver mult=16
cqline3 ql3 vss 90f
cqbline3 qlb3 vss 90f

.control
set num_threads=1
save v(bus) v(dac) v(hold) v(holdb) v(vdda) v(ql0) v(ql1) v(ql2) v(ql3) v(qin0) v(qin1) v(qin2) v(qin3)
save v(sl7) v(sl8) v(sl9) v(sl10) v(sl11) v(sl12) v(sl13) v(selin8) v(selin9) v(selin10) v(selin11) v(selin12) v(selin13)
save v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40)
save v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52)

echo "dac: transient of 29 cycles"
tran 10p 146.5n
let supply = v(vdda)[0]
let opening = supply * 0.9
let boosted = supply + 0.3
let halfway = supply * 0.5

* read the bus at every firing of the sweep
* The channel of the sampling switch couples the first part of the holdb edge onto the bus,
* so the bus is read 100 ps before the edge starts. No select line draws DC current, so the
* taps at time zero are their static values.
let residual_mv = 0
let residual_static_mv = 0
let line_high_min_v = 10
let line_high_max_v = 0
let line_rise_ns = 0
foreach step 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
  let quarter = $step - 1 - 4 * floor(($step - 1) / 4)
  let tile = floor(($step - 1) / 4) + 1
  let launch = 23.7e-9 + 5e-9 * ($step - 28)
  meas tran open when v(holdb)=$&opening fall=1 td=$&launch
  let read = open - 100e-12
  meas tran busread find v(bus) at=$&read
  meas tran tapread find v(t$step) at=$&read
  let tapstatic = v(t$step)[0]
  let error = abs(busread - tapread) * 1000
  let residual_mv = residual_mv + (error - residual_mv) * (error gt residual_mv)
  let error = abs(busread - tapstatic) * 1000
  let residual_static_mv = residual_static_mv + (error - residual_static_mv) * (error gt residual_static_mv)
  echo "dac: step $step, bus less tap $&error mV against the static tap"

  * selected lines, their level at the read and the quarter line's rise
  meas tran level find v(ql$&quarter) at=$&read
  let high = level - supply
  let line_high_min_v = line_high_min_v + (high - line_high_min_v) * (high lt line_high_min_v)
  let line_high_max_v = line_high_max_v + (high - line_high_max_v) * (high gt line_high_max_v)
  meas tran level find v(sl$&tile) at=$&read
  let high = level - supply
  let line_high_min_v = line_high_min_v + (high - line_high_min_v) * (high lt line_high_min_v)
  let line_high_max_v = line_high_max_v + (high - line_high_max_v) * (high gt line_high_max_v)
  meas tran edge when v(qin$&quarter)=$&halfway rise=1 td=$&launch
  meas tran lifted when v(ql$&quarter)=$&boosted rise=1 td=$&launch
  let rise = (lifted - edge) * 1e9
  let line_rise_ns = line_rise_ns + (rise - line_rise_ns) * (rise gt line_rise_ns)
end

print residual_mv residual_static_mv
print line_high_min_v line_high_max_v line_rise_ns
.endc

.end
