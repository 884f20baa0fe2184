alnflash logic d_cosim smoke test

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/logic.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* supply
vsupply vddd 0 {vdd}

* 200 MHz clock through 50 ohm, 100 ps edges, first rising edge at 2.5 ns
vclock clk_source 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclock clk_source clk 50

* power-on reset released at 21 ns, recal low
vpor por_n 0 pwl(0 0 21n 0 21.1n {vdd})
vrecal recal 0 0

* decisions: the upper half of the array high, the rest low
vd0 d0 0 pwl(0 0 1n 0 1.1n 0)
vd1 d1 0 pwl(0 0 1n 0 1.1n 0)
vd2 d2 0 pwl(0 0 1n 0 1.1n 0)
vd3 d3 0 pwl(0 0 1n 0 1.1n 0)
vd4 d4 0 pwl(0 0 1n 0 1.1n 0)
vd5 d5 0 pwl(0 0 1n 0 1.1n 0)
vd6 d6 0 pwl(0 0 1n 0 1.1n 0)
vd7 d7 0 pwl(0 0 1n 0 1.1n 0)
vd8 d8 0 pwl(0 0 1n 0 1.1n 0)
vd9 d9 0 pwl(0 0 1n 0 1.1n 0)
vd10 d10 0 pwl(0 0 1n 0 1.1n 0)
vd11 d11 0 pwl(0 0 1n 0 1.1n 0)
vd12 d12 0 pwl(0 0 1n 0 1.1n 0)
vd13 d13 0 pwl(0 0 1n 0 1.1n 0)
vd14 d14 0 pwl(0 0 1n 0 1.1n 0)
vd15 d15 0 pwl(0 0 1n 0 1.1n 0)
vd16 d16 0 pwl(0 0 1n 0 1.1n 0)
vd17 d17 0 pwl(0 0 1n 0 1.1n 0)
vd18 d18 0 pwl(0 0 1n 0 1.1n 0)
vd19 d19 0 pwl(0 0 1n 0 1.1n 0)
vd20 d20 0 pwl(0 0 1n 0 1.1n 0)
vd21 d21 0 pwl(0 0 1n 0 1.1n 0)
vd22 d22 0 pwl(0 0 1n 0 1.1n 0)
vd23 d23 0 pwl(0 0 1n 0 1.1n {vdd})
vd24 d24 0 pwl(0 0 1n 0 1.1n {vdd})
vd25 d25 0 pwl(0 0 1n 0 1.1n {vdd})
vd26 d26 0 pwl(0 0 1n 0 1.1n {vdd})
vd27 d27 0 pwl(0 0 1n 0 1.1n {vdd})
vd28 d28 0 pwl(0 0 1n 0 1.1n {vdd})
vd29 d29 0 pwl(0 0 1n 0 1.1n {vdd})
vd30 d30 0 pwl(0 0 1n 0 1.1n {vdd})
vd31 d31 0 pwl(0 0 1n 0 1.1n {vdd})
vd32 d32 0 pwl(0 0 1n 0 1.1n {vdd})
vd33 d33 0 pwl(0 0 1n 0 1.1n {vdd})
vd34 d34 0 pwl(0 0 1n 0 1.1n {vdd})
vd35 d35 0 pwl(0 0 1n 0 1.1n {vdd})
vd36 d36 0 pwl(0 0 1n 0 1.1n {vdd})
vd37 d37 0 pwl(0 0 1n 0 1.1n {vdd})
vd38 d38 0 pwl(0 0 1n 0 1.1n {vdd})
vd39 d39 0 pwl(0 0 1n 0 1.1n {vdd})
vd40 d40 0 pwl(0 0 1n 0 1.1n {vdd})
vd41 d41 0 pwl(0 0 1n 0 1.1n {vdd})
vd42 d42 0 pwl(0 0 1n 0 1.1n {vdd})
vd43 d43 0 pwl(0 0 1n 0 1.1n {vdd})
vd44 d44 0 pwl(0 0 1n 0 1.1n {vdd})

xlogic clk por_n recal
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10
+ s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ q0 q1 q2 q3 cal code0 code1 code2 code3 cal_done vddd 0 logic

* load every output with an estimated line: about 100 um at 0.15 fF/um
cload_en0 en0 0 15f
cload_en1 en1 0 15f
cload_en2 en2 0 15f
cload_en3 en3 0 15f
cload_en4 en4 0 15f
cload_en5 en5 0 15f
cload_en6 en6 0 15f
cload_en7 en7 0 15f
cload_en8 en8 0 15f
cload_en9 en9 0 15f
cload_en10 en10 0 15f
cload_en11 en11 0 15f
cload_en12 en12 0 15f
cload_en13 en13 0 15f
cload_en14 en14 0 15f
cload_en15 en15 0 15f
cload_en16 en16 0 15f
cload_en17 en17 0 15f
cload_en18 en18 0 15f
cload_en19 en19 0 15f
cload_en20 en20 0 15f
cload_en21 en21 0 15f
cload_en22 en22 0 15f
cload_en23 en23 0 15f
cload_en24 en24 0 15f
cload_en25 en25 0 15f
cload_en26 en26 0 15f
cload_en27 en27 0 15f
cload_en28 en28 0 15f
cload_en29 en29 0 15f
cload_en30 en30 0 15f
cload_en31 en31 0 15f
cload_en32 en32 0 15f
cload_en33 en33 0 15f
cload_en34 en34 0 15f
cload_en35 en35 0 15f
cload_en36 en36 0 15f
cload_en37 en37 0 15f
cload_en38 en38 0 15f
cload_en39 en39 0 15f
cload_en40 en40 0 15f
cload_en41 en41 0 15f
cload_en42 en42 0 15f
cload_en43 en43 0 15f
cload_en44 en44 0 15f
cload_s0 s0 0 15f
cload_s1 s1 0 15f
cload_s2 s2 0 15f
cload_s3 s3 0 15f
cload_s4 s4 0 15f
cload_s5 s5 0 15f
cload_s6 s6 0 15f
cload_s7 s7 0 15f
cload_s8 s8 0 15f
cload_s9 s9 0 15f
cload_s10 s10 0 15f
cload_s11 s11 0 15f
cload_s12 s12 0 15f
cload_s13 s13 0 15f
cload_s14 s14 0 15f
cload_s15 s15 0 15f
cload_s16 s16 0 15f
cload_s17 s17 0 15f
cload_s18 s18 0 15f
cload_s19 s19 0 15f
cload_s20 s20 0 15f
cload_q0 q0 0 15f
cload_q1 q1 0 15f
cload_q2 q2 0 15f
cload_q3 q3 0 15f
cload_cal cal 0 15f
cload_code0 code0 0 15f
cload_code1 code1 0 15f
cload_code2 code2 0 15f
cload_code3 code3 0 15f
cload_cal_done cal_done 0 15f

.option method=gear reltol=1e-4

.control
set num_threads=1
save vddd clk cal s0 s1 q0 q1 q3 en0 en1 en3 code0 cal_done
tran 100p 150n

* run cost
let points = length(time)
echo time_points = $&points
rusage time

* find the first sweep controls
* A failed meas keeps the old value of its vector, so each starts at -1 and is judged below.
let half = v(vddd)[0] / 2
set threshold = $&half
let cal_rise = -1
let s0_rise = -1
let s0_fall = -1
let s1_rise = -1
let q3_rise = -1
let q0_rise = -1
let q1_rise = -1
let en0_rise = -1
let en3_rise = -1
let en0_low = -1
let en1_peak = -1
let done_peak = -1
let code_peak = -1
meas tran cal_rise when v(cal)=$threshold rise=1
meas tran s0_rise when v(s0)=$threshold rise=1
meas tran s0_fall when v(s0)=$threshold fall=1
meas tran s1_rise when v(s1)=$threshold rise=1
meas tran q3_rise when v(q3)=$threshold rise=1
meas tran q0_rise when v(q0)=$threshold rise=1
meas tran q1_rise when v(q1)=$threshold rise=1
meas tran en0_rise when v(en0)=$threshold rise=1
meas tran en3_rise when v(en3)=$threshold rise=1
meas tran en1_peak max v(en1) from=30n to=150n
meas tran done_peak max v(cal_done) from=30n to=150n
meas tran code_peak max v(code0) from=30n to=150n
let en0_held_from = en0_rise + 1n
if en0_rise > 0
  meas tran en0_low min v(en0) from=$&en0_held_from to=150n
end

* Clock falling edges sit at 5 ns + 5 ns x n at the pin, so each control's lag
* behind the last falling edge must be a small fraction of the half cycle.
let en0_lag = en0_rise - 5n - 5n * floor((en0_rise - 5n) / 5n)
let s1_lag = s1_rise - 5n - 5n * floor((s1_rise - 5n) / 5n)
let q1_lag = q1_rise - 5n - 5n * floor((q1_rise - 5n) / 5n)
let cal_lag = cal_rise - 5n - 5n * floor((cal_rise - 5n) / 5n)
let settle_ns = (en0_rise - s0_rise) * 1e9
let cal_rise_ns = cal_rise * 1e9
echo cal_rise_ns = $&cal_rise_ns
let en0_rise_ns = en0_rise * 1e9
echo en0_rise_ns = $&en0_rise_ns
let s1_rise_ns = s1_rise * 1e9
echo s1_rise_ns = $&s1_rise_ns
let q1_rise_ns = q1_rise * 1e9
echo q1_rise_ns = $&q1_rise_ns
echo settle_ns = $&settle_ns
let en0_lag_ns = en0_lag * 1e9
echo en0_lag_ns = $&en0_lag_ns
let s1_lag_ns = s1_lag * 1e9
echo s1_lag_ns = $&s1_lag_ns
let q1_lag_ns = q1_lag * 1e9
echo q1_lag_ns = $&q1_lag_ns
let cal_lag_ns = cal_lag * 1e9
echo cal_lag_ns = $&cal_lag_ns
echo en0_low = $&en0_low

* judge the sequence
let failures = 0
if cal_rise < 0 | s0_rise < 0 | s0_fall < 0 | s1_rise < 0 | q3_rise < 0 | q0_rise < 0 | q1_rise < 0
  echo FAIL: a tap select or cal never switched
  let failures = failures + 1
end
if en0_rise < 0 | en3_rise < 0 | en0_low < 0 | en1_peak < 0 | done_peak < 0 | code_peak < 0
  echo FAIL: an enable never switched or a level was not measured
  let failures = failures + 1
end
if s0_rise > cal_rise + 0.1n
  echo FAIL: s0 does not rise with cal
  let failures = failures + 1
end
if abs(q3_rise - s0_rise) > 0.2n | abs(q0_rise - s1_rise) > 0.2n
  echo FAIL: q3 does not come with step 0 or q0 with step 1
  let failures = failures + 1
end
if abs(en0_rise - s0_rise - 20n) > 0.2n | abs(en3_rise - en0_rise) > 0.1n
  echo FAIL: group 0 does not fire after four settle cycles at step 0
  let failures = failures + 1
end
if abs(s1_rise - en0_rise - 5n) > 0.2n | abs(s1_rise - s0_fall) > 0.2n
  echo FAIL: step 1 does not follow the first firing by one cycle
  let failures = failures + 1
end
if abs(q1_rise - q0_rise - 5n) > 0.2n
  echo FAIL: step 2 does not follow step 1 by one cycle
  let failures = failures + 1
end
if en0_low < half
  echo FAIL: group 0 does not fire in every cycle of its sweep
  let failures = failures + 1
end
if en0_lag > 0.5n | s1_lag > 0.5n | q1_lag > 0.5n | cal_lag > 0.5n
  echo FAIL: a control moves away from a clock falling edge
  let failures = failures + 1
end
if en1_peak > half | done_peak > half | code_peak > half
  echo FAIL: group 1, cal_done or code moves during the first steps
  let failures = failures + 1
end
echo smoke_failures = $&failures
if failures > 0
  quit 1
end
quit
.endc
.end
