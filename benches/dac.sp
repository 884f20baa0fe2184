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
xswitch1 t1 t2 t3 t4 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s1 dac vdda vss tap_switch
xswitch2 t5 t6 t7 t8 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s2 dac vdda vss tap_switch
xswitch3 t9 t10 t11 t12 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s3 dac vdda vss tap_switch
xswitch4 t13 t14 t15 t16 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s4 dac vdda vss tap_switch
xswitch5 t17 t18 t19 t20 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s5 dac vdda vss tap_switch
xswitch6 t21 t22 t23 t24 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s6 dac vdda vss tap_switch
xswitch7 t25 t26 t27 t28 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s7 dac vdda vss tap_switch
xswitch8 t29 t30 t31 t32 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s8 dac vdda vss tap_switch
xswitch9 t33 t34 t35 t36 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s9 dac vdda vss tap_switch
xswitch10 t37 t38 t39 t40 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s10 dac vdda vss tap_switch
xswitch11 t41 t42 t43 t44 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s11 dac vdda vss tap_switch
xswitch12 t45 t46 t47 t48 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s12 dac vdda vss tap_switch
xswitch13 t49 t50 t51 t52 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s13 dac vdda vss tap_switch
xswitch14 t53 t54 t55 t56 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s14 dac vdda vss tap_switch
xswitch15 t57 t58 t59 t60 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s15 dac vdda vss tap_switch
xswitch16 t61 t62 t63 t64 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s16 dac vdda vss tap_switch
xswitch17 t65 t66 t67 t68 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s17 dac vdda vss tap_switch
xswitch18 t69 t70 t71 t72 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s18 dac vdda vss tap_switch
xswitch19 t73 t74 t75 t76 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s19 dac vdda vss tap_switch
xswitch20 t77 t78 t79 t80 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s20 dac vdda vss tap_switch
xswitch0 t0 t0 t0 t0 vdda vdda vdda vdda vss vss vss vss s0 dac vdda vss tap_switch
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

* select lines, launched 0.2 ns after the falling clock edge as the logic does
* Each quarter line carries 20 quarter gates (about 0.6 pF), so it gets the kit's x16 cells.
* Steps: 80 to 0 and 0 to 1 with S = 2, then 40 to 41 with S = 2, 41 to 42 with S = 1,
* and 80 to 0 and 0 to 1 with S = 1.
vsel0 selin0 0 pwl(0 0 8.70n 0 8.80n {vdd} 18.70n {vdd} 18.80n 0 73.70n 0 73.80n {vdd} 78.70n {vdd} 78.80n 0)
vsel1 selin1 0 pwl(0 0 18.70n 0 18.80n {vdd} 28.70n {vdd} 28.80n 0 78.70n 0 78.80n {vdd})
vsel2 selin2 0 pwl(0 0)
vsel3 selin3 0 pwl(0 0)
vsel4 selin4 0 pwl(0 0)
vsel5 selin5 0 pwl(0 0)
vsel6 selin6 0 pwl(0 0)
vsel7 selin7 0 pwl(0 0)
vsel8 selin8 0 pwl(0 0)
vsel9 selin9 0 pwl(0 0)
vsel10 selin10 0 pwl(0 0 28.70n 0 28.80n {vdd} 43.70n {vdd} 43.80n 0)
vsel11 selin11 0 pwl(0 0 43.70n 0 43.80n {vdd} 58.70n {vdd} 58.80n 0)
vsel12 selin12 0 pwl(0 0)
vsel13 selin13 0 pwl(0 0)
vsel14 selin14 0 pwl(0 0)
vsel15 selin15 0 pwl(0 0)
vsel16 selin16 0 pwl(0 0)
vsel17 selin17 0 pwl(0 0)
vsel18 selin18 0 pwl(0 0)
vsel19 selin19 0 pwl(0 0)
vsel20 selin20 0 pwl(0 {vdd} 8.70n {vdd} 8.80n 0 58.70n 0 58.80n {vdd} 73.70n {vdd} 73.80n 0)
vqs0 qsin0 0 pwl(0 0 18.70n 0 18.80n {vdd} 28.70n {vdd} 28.80n 0 43.70n 0 43.80n {vdd} 53.70n {vdd} 53.80n 0 78.70n 0 78.80n {vdd})
vqs1 qsin1 0 pwl(0 0 53.70n 0 53.80n {vdd} 58.70n {vdd} 58.80n 0)
vqs2 qsin2 0 pwl(0 0)
vqs3 qsin3 0 pwl(0 {vdd} 8.70n {vdd} 8.80n 0 28.70n 0 28.80n {vdd} 43.70n {vdd} 43.80n 0 58.70n 0 58.80n {vdd} 73.70n {vdd} 73.80n 0)
xseldrv0 s0 selin0 vdda vss sg13g2_buf_1
cselline0 s0 vss 15f
xseldrv1 s1 selin1 vdda vss sg13g2_buf_1
cselline1 s1 vss 15f
xseldrv2 s2 selin2 vdda vss sg13g2_buf_1
cselline2 s2 vss 15f
xseldrv3 s3 selin3 vdda vss sg13g2_buf_1
cselline3 s3 vss 15f
xseldrv4 s4 selin4 vdda vss sg13g2_buf_1
cselline4 s4 vss 15f
xseldrv5 s5 selin5 vdda vss sg13g2_buf_1
cselline5 s5 vss 15f
xseldrv6 s6 selin6 vdda vss sg13g2_buf_1
cselline6 s6 vss 15f
xseldrv7 s7 selin7 vdda vss sg13g2_buf_1
cselline7 s7 vss 15f
xseldrv8 s8 selin8 vdda vss sg13g2_buf_1
cselline8 s8 vss 15f
xseldrv9 s9 selin9 vdda vss sg13g2_buf_1
cselline9 s9 vss 15f
xseldrv10 s10 selin10 vdda vss sg13g2_buf_1
cselline10 s10 vss 15f
xseldrv11 s11 selin11 vdda vss sg13g2_buf_1
cselline11 s11 vss 15f
xseldrv12 s12 selin12 vdda vss sg13g2_buf_1
cselline12 s12 vss 15f
xseldrv13 s13 selin13 vdda vss sg13g2_buf_1
cselline13 s13 vss 15f
xseldrv14 s14 selin14 vdda vss sg13g2_buf_1
cselline14 s14 vss 15f
xseldrv15 s15 selin15 vdda vss sg13g2_buf_1
cselline15 s15 vss 15f
xseldrv16 s16 selin16 vdda vss sg13g2_buf_1
cselline16 s16 vss 15f
xseldrv17 s17 selin17 vdda vss sg13g2_buf_1
cselline17 s17 vss 15f
xseldrv18 s18 selin18 vdda vss sg13g2_buf_1
cselline18 s18 vss 15f
xseldrv19 s19 selin19 vdda vss sg13g2_buf_1
cselline19 s19 vss 15f
xseldrv20 s20 selin20 vdda vss sg13g2_buf_1
cselline20 s20 vss 15f
xqsdrv0 qs0 qsin0 vdda vss sg13g2_buf_16
xqinv0 qsb0 qs0 vdda vss sg13g2_inv_16
cqsline0 qs0 vss 90f
cqsbline0 qsb0 vss 90f
xqsdrv1 qs1 qsin1 vdda vss sg13g2_buf_16
xqinv1 qsb1 qs1 vdda vss sg13g2_inv_16
cqsline1 qs1 vss 90f
cqsbline1 qsb1 vss 90f
xqsdrv2 qs2 qsin2 vdda vss sg13g2_buf_16
xqinv2 qsb2 qs2 vdda vss sg13g2_inv_16
cqsline2 qs2 vss 90f
cqsbline2 qsb2 vss 90f
xqsdrv3 qs3 qsin3 vdda vss sg13g2_buf_16
xqinv3 qsb3 qs3 vdda vss sg13g2_inv_16
cqsline3 qs3 vss 90f
cqsbline3 qsb3 vss 90f

.control
set num_threads=1
save v(hold) v(holdb) v(bus) v(vdda) v(t0) v(t1) v(t41) v(t42)

echo "dac: transient of 17 cycles"
tran 10p 82.0n
let opening = v(vdda)[0] * 0.9

* settled taps from the operating point at time zero
* No select line draws DC current, so the taps at time zero are their static values.
let tap0 = v(t0)[0]
let tap1 = v(t1)[0]
let tap41 = v(t41)[0]
let tap42 = v(t42)[0]

* bus 100 ps before holdb falls through 90 %
* The channel of the sampling switch couples the first part of the holdb edge onto the bus,
* so the bus is read before the edge starts.
meas tran open_s2_80_0 when v(holdb)=$&opening fall=1 td=15.5n
let read_time = open_s2_80_0 - 100e-12
meas tran bus_s2_80_0 find v(bus) at=$&read_time
meas tran open_s2_0_1 when v(holdb)=$&opening fall=1 td=25.5n
let read_time = open_s2_0_1 - 100e-12
meas tran bus_s2_0_1 find v(bus) at=$&read_time
meas tran open_s2_40_41 when v(holdb)=$&opening fall=1 td=50.5n
let read_time = open_s2_40_41 - 100e-12
meas tran bus_s2_40_41 find v(bus) at=$&read_time
meas tran open_s1_41_42 when v(holdb)=$&opening fall=1 td=55.5n
let read_time = open_s1_41_42 - 100e-12
meas tran bus_s1_41_42 find v(bus) at=$&read_time
meas tran open_s1_80_0 when v(holdb)=$&opening fall=1 td=75.5n
let read_time = open_s1_80_0 - 100e-12
meas tran bus_s1_80_0 find v(bus) at=$&read_time
meas tran open_s1_0_1 when v(holdb)=$&opening fall=1 td=80.5n
let read_time = open_s1_0_1 - 100e-12
meas tran bus_s1_0_1 find v(bus) at=$&read_time

* residuals against the settled taps
let residual_s2_80_0_mv = (bus_s2_80_0 - tap0) * 1000
let residual_s2_0_1_mv = (bus_s2_0_1 - tap1) * 1000
let residual_s2_40_41_mv = (bus_s2_40_41 - tap41) * 1000
let residual_s1_41_42_mv = (bus_s1_41_42 - tap42) * 1000
let residual_s1_80_0_mv = (bus_s1_80_0 - tap0) * 1000
let residual_s1_0_1_mv = (bus_s1_0_1 - tap1) * 1000
let residual_s2_mv = abs(residual_s2_80_0_mv)
if abs(residual_s2_0_1_mv) > residual_s2_mv
  let residual_s2_mv = abs(residual_s2_0_1_mv)
end
if abs(residual_s2_40_41_mv) > residual_s2_mv
  let residual_s2_mv = abs(residual_s2_40_41_mv)
end
let residual_s1_mv = abs(residual_s1_41_42_mv)
if abs(residual_s1_80_0_mv) > residual_s1_mv
  let residual_s1_mv = abs(residual_s1_80_0_mv)
end
if abs(residual_s1_0_1_mv) > residual_s1_mv
  let residual_s1_mv = abs(residual_s1_0_1_mv)
end
print residual_s2_80_0_mv residual_s2_0_1_mv residual_s2_40_41_mv residual_s1_41_42_mv residual_s1_80_0_mv residual_s1_0_1_mv
print residual_s2_mv residual_s1_mv
.endc

.end
