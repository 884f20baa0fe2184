alnflash trip shift: one comparator's trip in calibration and in conversion

* A test comparator on the bus, with its reference on a tap of the ladder's Thevenin
* impedance, fires with 14 comparators of one group, one on each other threshold tap, as 15
* fire in both modes. With pair set, a second comparator on the test tap fires in
* conversion in place of the neighbouring threshold's, as when a threshold takes a
* neighbour's comparator. Its trip is found at the thresholds of 0.625, 0.8 and 0.975 V, once
* with the DAC holding the tap's own quarter tap on the bus (calibration) and once with VIN
* at the same voltage through 50 ohm (conversion). A bisection moves the test reference by
* dv each second cycle and reads the decision, within one transient.

.include $ROOT/spice/array.spice
.include $ROOT/spice/tile.spice

.param vdd=1.2 vrefp=1.05 vrefn=0.55
.param tper=5n tedge0=20n trise=100p
* cycles of settling at each phase, bisection steps and the search span
.param nsettle=4 nsteps=10 span=32m
* firing group of the other 14, and a second firing comparator on the test tap
.param group=0 pair=0
.param nphase={nsettle+2*nsteps}
.param tstop={tedge0+6*nphase*tper+tper}

vvdda vdda 0 {vdd}
vvddclk vddclk 0 {vdd}

* references through their source resistance
vvrefp refp_src 0 {vrefp}
rrefp refp_src refp 10
vvrefn refn_src 0 {vrefn}
rrefn refn_src refn 10

* clock through 50 ohm into the clock tree
vclk clk_src 0 pulse(0 {vdd} {tedge0-trise/2} {trise} {trise} {tper/2-trise} {tper})
rclk clk_src clk 50
xclock clk hold holdb cclk lclk vddclk 0 clock_tree
xlclkload lclkb lclk vdda 0 sg13g2_inv_1

* array, input mux and tap-mux line drivers as in the core
xarray refn refp ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 slb16 slb17 slb18 slb19 slb20
+ dac bus cclk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ vdda 0 comparator_array
xmux vin dac cal hold holdb cclk bus vdda 0 input_mux
xqdrv0 qs0 ql0 qlb0 vdda 0 select_driver mult=16
xqdrv1 qs1 ql1 qlb1 vdda 0 select_driver mult=16
xqdrv2 qs2 ql2 qlb2 vdda 0 select_driver mult=16
xqdrv3 qs3 ql3 qlb3 vdda 0 select_driver mult=16
xsdrv0 s0 sl0 slb0 vdda 0 select_driver
xsdrv1 s1 sl1 slb1 vdda 0 select_driver
xsdrv2 s2 sl2 slb2 vdda 0 select_driver
xsdrv3 s3 sl3 slb3 vdda 0 select_driver
xsdrv4 s4 sl4 slb4 vdda 0 select_driver
xsdrv5 s5 sl5 slb5 vdda 0 select_driver
xsdrv6 s6 sl6 slb6 vdda 0 select_driver
xsdrv7 s7 sl7 slb7 vdda 0 select_driver
xsdrv8 s8 sl8 slb8 vdda 0 select_driver
xsdrv9 s9 sl9 slb9 vdda 0 select_driver
xsdrv10 s10 sl10 slb10 vdda 0 select_driver
xsdrv11 s11 sl11 slb11 vdda 0 select_driver
xsdrv12 s12 sl12 slb12 vdda 0 select_driver
xsdrv13 s13 sl13 slb13 vdda 0 select_driver
xsdrv14 s14 sl14 slb14 vdda 0 select_driver
xsdrv15 s15 sl15 slb15 vdda 0 select_driver
xsdrv16 s16 sl16 slb16 vdda 0 select_driver
xsdrv17 s17 sl17 slb17 vdda 0 select_driver
xsdrv18 s18 sl18 slb18 vdda 0 select_driver
xsdrv19 s19 sl19 slb19 vdda 0 select_driver
xsdrv20 s20 sl20 slb20 vdda 0 select_driver
cqline0 ql0 0 90f
cqbline0 qlb0 0 90f
cqline1 ql1 0 90f
cqbline1 qlb1 0 90f
cqline2 ql2 0 90f
cqbline2 qlb2 0 90f
cqline3 ql3 0 90f
cqbline3 qlb3 0 90f

* logic output cells driving the controls, from bench levels
* Each level is the cell's input, so a source at 0 drives an inverter's line high. The
* levels start as the first phase wants them: group 0 but for comparator 0, threshold 1
* selected on the DAC.
vs0 sin0 0 {vdd}
xs0 s0 sin0 vdda 0 sg13g2_inv_1
vs1 sin1 0 {vdd}
xs1 s1 sin1 vdda 0 sg13g2_inv_1
vs2 sin2 0 {vdd}
xs2 s2 sin2 vdda 0 sg13g2_inv_1
vs3 sin3 0 0
xs3 s3 sin3 vdda 0 sg13g2_inv_1
vs4 sin4 0 {vdd}
xs4 s4 sin4 vdda 0 sg13g2_inv_1
vs5 sin5 0 {vdd}
xs5 s5 sin5 vdda 0 sg13g2_inv_1
vs6 sin6 0 {vdd}
xs6 s6 sin6 vdda 0 sg13g2_inv_1
vs7 sin7 0 {vdd}
xs7 s7 sin7 vdda 0 sg13g2_inv_1
vs8 sin8 0 {vdd}
xs8 s8 sin8 vdda 0 sg13g2_inv_1
vs9 sin9 0 {vdd}
xs9 s9 sin9 vdda 0 sg13g2_inv_1
vs10 sin10 0 {vdd}
xs10 s10 sin10 vdda 0 sg13g2_inv_1
vs11 sin11 0 {vdd}
xs11 s11 sin11 vdda 0 sg13g2_inv_1
vs12 sin12 0 {vdd}
xs12 s12 sin12 vdda 0 sg13g2_inv_1
vs13 sin13 0 {vdd}
xs13 s13 sin13 vdda 0 sg13g2_inv_1
vs14 sin14 0 {vdd}
xs14 s14 sin14 vdda 0 sg13g2_inv_1
vs15 sin15 0 {vdd}
xs15 s15 sin15 vdda 0 sg13g2_inv_1
vs16 sin16 0 {vdd}
xs16 s16 sin16 vdda 0 sg13g2_inv_1
vs17 sin17 0 {vdd}
xs17 s17 sin17 vdda 0 sg13g2_inv_1
vs18 sin18 0 {vdd}
xs18 s18 sin18 vdda 0 sg13g2_inv_1
vs19 sin19 0 {vdd}
xs19 s19 sin19 vdda 0 sg13g2_inv_1
vs20 sin20 0 {vdd}
xs20 s20 sin20 vdda 0 sg13g2_inv_1
vq0 qin0 0 0
xq0 qs0 qin0 vdda 0 sg13g2_buf_8
vq1 qin1 0 0
xq1 qs1 qin1 vdda 0 sg13g2_buf_8
vq2 qin2 0 0
xq2 qs2 qin2 vdda 0 sg13g2_buf_8
vq3 qin3 0 {vdd}
xq3 qs3 qin3 vdda 0 sg13g2_buf_8
vcal calin 0 {vdd}
xcal cal calin vdda 0 sg13g2_buf_1
ven0 enin0 0 {vdd}
xen0 en0 enin0 vdda 0 sg13g2_inv_1
ven1 enin1 0 {vdd}
xen1 en1 enin1 vdda 0 sg13g2_inv_1
ven2 enin2 0 {vdd}
xen2 en2 enin2 vdda 0 sg13g2_inv_1
ven3 enin3 0 0
xen3 en3 enin3 vdda 0 sg13g2_inv_1
ven4 enin4 0 {vdd}
xen4 en4 enin4 vdda 0 sg13g2_inv_1
ven5 enin5 0 {vdd}
xen5 en5 enin5 vdda 0 sg13g2_inv_1
ven6 enin6 0 0
xen6 en6 enin6 vdda 0 sg13g2_inv_1
ven7 enin7 0 {vdd}
xen7 en7 enin7 vdda 0 sg13g2_inv_1
ven8 enin8 0 {vdd}
xen8 en8 enin8 vdda 0 sg13g2_inv_1
ven9 enin9 0 0
xen9 en9 enin9 vdda 0 sg13g2_inv_1
ven10 enin10 0 {vdd}
xen10 en10 enin10 vdda 0 sg13g2_inv_1
ven11 enin11 0 {vdd}
xen11 en11 enin11 vdda 0 sg13g2_inv_1
ven12 enin12 0 0
xen12 en12 enin12 vdda 0 sg13g2_inv_1
ven13 enin13 0 {vdd}
xen13 en13 enin13 vdda 0 sg13g2_inv_1
ven14 enin14 0 {vdd}
xen14 en14 enin14 vdda 0 sg13g2_inv_1
ven15 enin15 0 0
xen15 en15 enin15 vdda 0 sg13g2_inv_1
ven16 enin16 0 {vdd}
xen16 en16 enin16 vdda 0 sg13g2_inv_1
ven17 enin17 0 {vdd}
xen17 en17 enin17 vdda 0 sg13g2_inv_1
ven18 enin18 0 0
xen18 en18 enin18 vdda 0 sg13g2_inv_1
ven19 enin19 0 {vdd}
xen19 en19 enin19 vdda 0 sg13g2_inv_1
ven20 enin20 0 {vdd}
xen20 en20 enin20 vdda 0 sg13g2_inv_1
ven21 enin21 0 0
xen21 en21 enin21 vdda 0 sg13g2_inv_1
ven22 enin22 0 {vdd}
xen22 en22 enin22 vdda 0 sg13g2_inv_1
ven23 enin23 0 {vdd}
xen23 en23 enin23 vdda 0 sg13g2_inv_1
ven24 enin24 0 0
xen24 en24 enin24 vdda 0 sg13g2_inv_1
ven25 enin25 0 {vdd}
xen25 en25 enin25 vdda 0 sg13g2_inv_1
ven26 enin26 0 {vdd}
xen26 en26 enin26 vdda 0 sg13g2_inv_1
ven27 enin27 0 0
xen27 en27 enin27 vdda 0 sg13g2_inv_1
ven28 enin28 0 {vdd}
xen28 en28 enin28 vdda 0 sg13g2_inv_1
ven29 enin29 0 {vdd}
xen29 en29 enin29 vdda 0 sg13g2_inv_1
ven30 enin30 0 0
xen30 en30 enin30 vdda 0 sg13g2_inv_1
ven31 enin31 0 {vdd}
xen31 en31 enin31 vdda 0 sg13g2_inv_1
ven32 enin32 0 {vdd}
xen32 en32 enin32 vdda 0 sg13g2_inv_1
ven33 enin33 0 0
xen33 en33 enin33 vdda 0 sg13g2_inv_1
ven34 enin34 0 {vdd}
xen34 en34 enin34 vdda 0 sg13g2_inv_1
ven35 enin35 0 {vdd}
xen35 en35 enin35 vdda 0 sg13g2_inv_1
ven36 enin36 0 0
xen36 en36 enin36 vdda 0 sg13g2_inv_1
ven37 enin37 0 {vdd}
xen37 en37 enin37 vdda 0 sg13g2_inv_1
ven38 enin38 0 {vdd}
xen38 en38 enin38 vdda 0 sg13g2_inv_1
ven39 enin39 0 0
xen39 en39 enin39 vdda 0 sg13g2_inv_1
ven40 enin40 0 {vdd}
xen40 en40 enin40 vdda 0 sg13g2_inv_1
ven41 enin41 0 {vdd}
xen41 en41 enin41 vdda 0 sg13g2_inv_1
ven42 enin42 0 0
xen42 en42 enin42 vdda 0 sg13g2_inv_1
ven43 enin43 0 {vdd}
xen43 en43 enin43 vdda 0 sg13g2_inv_1
ven44 enin44 0 {vdd}
xen44 en44 enin44 vdda 0 sg13g2_inv_1

* logic input cells on the decisions
xd0 db0 d0 vdda 0 sg13g2_inv_1
xd1 db1 d1 vdda 0 sg13g2_inv_1
xd2 db2 d2 vdda 0 sg13g2_inv_1
xd3 db3 d3 vdda 0 sg13g2_inv_1
xd4 db4 d4 vdda 0 sg13g2_inv_1
xd5 db5 d5 vdda 0 sg13g2_inv_1
xd6 db6 d6 vdda 0 sg13g2_inv_1
xd7 db7 d7 vdda 0 sg13g2_inv_1
xd8 db8 d8 vdda 0 sg13g2_inv_1
xd9 db9 d9 vdda 0 sg13g2_inv_1
xd10 db10 d10 vdda 0 sg13g2_inv_1
xd11 db11 d11 vdda 0 sg13g2_inv_1
xd12 db12 d12 vdda 0 sg13g2_inv_1
xd13 db13 d13 vdda 0 sg13g2_inv_1
xd14 db14 d14 vdda 0 sg13g2_inv_1
xd15 db15 d15 vdda 0 sg13g2_inv_1
xd16 db16 d16 vdda 0 sg13g2_inv_1
xd17 db17 d17 vdda 0 sg13g2_inv_1
xd18 db18 d18 vdda 0 sg13g2_inv_1
xd19 db19 d19 vdda 0 sg13g2_inv_1
xd20 db20 d20 vdda 0 sg13g2_inv_1
xd21 db21 d21 vdda 0 sg13g2_inv_1
xd22 db22 d22 vdda 0 sg13g2_inv_1
xd23 db23 d23 vdda 0 sg13g2_inv_1
xd24 db24 d24 vdda 0 sg13g2_inv_1
xd25 db25 d25 vdda 0 sg13g2_inv_1
xd26 db26 d26 vdda 0 sg13g2_inv_1
xd27 db27 d27 vdda 0 sg13g2_inv_1
xd28 db28 d28 vdda 0 sg13g2_inv_1
xd29 db29 d29 vdda 0 sg13g2_inv_1
xd30 db30 d30 vdda 0 sg13g2_inv_1
xd31 db31 d31 vdda 0 sg13g2_inv_1
xd32 db32 d32 vdda 0 sg13g2_inv_1
xd33 db33 d33 vdda 0 sg13g2_inv_1
xd34 db34 d34 vdda 0 sg13g2_inv_1
xd35 db35 d35 vdda 0 sg13g2_inv_1
xd36 db36 d36 vdda 0 sg13g2_inv_1
xd37 db37 d37 vdda 0 sg13g2_inv_1
xd38 db38 d38 vdda 0 sg13g2_inv_1
xd39 db39 d39 vdda 0 sg13g2_inv_1
xd40 db40 d40 vdda 0 sg13g2_inv_1
xd41 db41 d41 vdda 0 sg13g2_inv_1
xd42 db42 d42 vdda 0 sg13g2_inv_1
xd43 db43 d43 vdda 0 sg13g2_inv_1
xd44 db44 d44 vdda 0 sg13g2_inv_1

* test comparator, enabled throughout, on a tap of about 600 ohm and 2 pF
vtest enin_test 0 0
xentest en_test enin_test vdda 0 sg13g2_inv_1
vref ref_src 0 0.625
xrref ref_src ref 0 rppd w=1u l=2.1u m=1 b=0
xcref ref 0 cap_cmim w=36.5u l=36.5u m=1
xtest bus ref cclk en_test dtest dtestb vdda 0 comparator
xdtest dtestcap dtest vdda 0 sg13g2_inv_1
vpair enin_pair 0 {vdd}
xenpair en_pair enin_pair vdda 0 sg13g2_inv_1
xpair bus ref cclk en_pair dpair dpairb vdda 0 comparator
xdpair dpaircap dpair vdda 0 sg13g2_inv_1

* VIN through 50 ohm
vvin vin_src 0 0.625
rvin vin_src vin 50

* Cap the step at 100 ps: with 1 ns the ff_hot run stopped at a decision with 'timestep
* too small', and the kick's edge is too fast for a 1 ns step to follow.
.tran 0.25n {tstop} 0 100p

.csparam tper={tper} tedge0={tedge0} nsettle={nsettle} nsteps={nsteps} span={span} vdd={vdd}
.csparam group={group} pair={pair}
.control
set num_threads=1
save v(dtest) v(bus) v(ref) v(clk) v(xarray.t12) v(xarray.t40) v(xarray.t68)

* stop 2.2 ns after each firing that ends a search step, before the controls move at the
* falling edge
let nphase = nsettle + 2*nsteps
let when = tedge0 + 2.2n
stop when time = $&when
let phase = 0
while phase < 6
  let step = 0
  while step < nsteps
    let when = tedge0 + (phase*nphase + nsettle + 2*step + 1)*tper + 2.2n
    stop when time = $&when
    let step = step + 1
  end
  let phase = phase + 1
end
* enable the chosen group for the first phase, threshold 1 left to the test comparator
let i = 0
while i < 45
  let value = vdd
  if i - 3*floor(i/3) = group & i <> group
    let value = 0
  end
  alter ven$&i dc = $&value
  let i = i + 1
end

run

* phases: thresholds 1, 8 and 15, each in calibration and then in conversion
* Threshold k sits on DAC step 4k+8 in tile k+2, whose quarter line 3 selects it. The
* input and the test reference follow the tap's own level as the ladder sets it.
let thresholds = vector(3)
let thresholds[0] = 1
let thresholds[1] = 8
let thresholds[2] = 15
let taps = vector(3)
let taps[0] = v(xarray.t12)[length(time)-1]
let taps[1] = v(xarray.t40)[length(time)-1]
let taps[2] = v(xarray.t68)[length(time)-1]
let trips = vector(6)
let half = vdd/2

* bisect in one transient
* At each stop the decision of the firing just taken halves the interval and sets the
* reference for the next two firings. After the last step of a phase the controls of the
* next phase are set, with its reference at the tap's own level.
let phase = 0
let step = 0
let threshold = thresholds[0]
let level = taps[0]
let conversion = 0
let low = -span
let high = span
let dv = 0
alter vvin dc = $&level
alter vref dc = $&level
resume
while phase < 6
  let decided = v(dtest)[length(time)-1]
  if decided > half
    let low = dv
  else
    let high = dv
  end
  let dv = (low + high)/2
  let reference = level + dv
  alter vref dc = $&reference
  let step = step + 1

  if step = nsteps
    let trips[phase] = dv
    let dv_mv = 1e3*dv
    echo "trip_shift: threshold $&threshold, conversion $&conversion, reference offset $&dv_mv mV"
    let phase = phase + 1
    let step = 0
  end

  * controls of the next phase
  if step = 0 & phase < 6
    let threshold = thresholds[floor(phase/2)]
    let level = taps[floor(phase/2)]
    let conversion = phase - 2*floor(phase/2)
    let own = 3*(threshold - 1) + group
    let lent = own + 3
    if threshold = 15
      let lent = own - 3
    end
    let i = 0
    while i < 45
      let value = vdd
      if i - 3*floor(i/3) = group & i <> own
        let value = 0
      end
      if i = lent & pair*conversion = 1
        let value = vdd
      end
      alter ven$&i dc = $&value
      let i = i + 1
    end
    let j = 0
    while j < 21
      let value = vdd
      if j = threshold + 2 & conversion = 0
        let value = 0
      end
      alter vs$&j dc = $&value
      let j = j + 1
    end
    let value = vdd*(1 - pair*conversion)
    alter vpair dc = $&value
    let value = vdd*(1 - conversion)
    alter vq3 dc = $&value
    alter vcal dc = $&value
    alter vvin dc = $&level
    let low = -span
    let high = span
    let dv = 0
    alter vref dc = $&level
  end

  resume
end

* trip less tap in calibration, and calibration less conversion, at each level
* Each worst figure keeps the sign of the level where its size is largest.
let levels = vector(3)
let levels[0] = 625
let levels[1] = 800
let levels[2] = 975
let calibration_offset_mv = 0
let trip_shift_mv = 0
let k = 0
while k < 3
  let level = levels[k]
  let offset_mv = -1e3*trips[2*k]
  let shift_mv = 1e3*(trips[2*k+1] - trips[2*k])
  echo "calibration_offset_{$&level}_mv = $&offset_mv"
  echo "trip_shift_{$&level}_mv = $&shift_mv"
  if abs(offset_mv) > abs(calibration_offset_mv)
    let calibration_offset_mv = offset_mv
  end
  if abs(shift_mv) > abs(trip_shift_mv)
    let trip_shift_mv = shift_mv
  end
  let k = k + 1
end
echo "calibration_offset_mv = $&calibration_offset_mv"
echo "trip_shift_mv = $&trip_shift_mv"
.endc
.end
