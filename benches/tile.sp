alnflash comparator tile: clock to output at 10 mV overdrive

* Tile 3 sits on the nominal tap at 0.625 V in the full ladder. The bus is driven from
* VIN through the input mux and held by the sampling switch, and the three comparators
* fire on the clock tree's comparator clock. The overdrive is taken about the tile's trip
* point, so every comparator output toggles on every decision.

.include $ROOT/spice/tile.spice
.include $ROOT/build/netlist/ladder_segment.spice
.include $ROOT/build/netlist/clock_tree.spice
.include $ROOT/build/netlist/input_mux.spice

.param vdd=1.2 vrefp=1.05 vrefn=0.55
.param tper=5n tedge0=20n trise=100p
.param vtap=0.625 overdrive=10m
.param tstop={tedge0+26*tper}

vvdd vdda 0 {vdd}

* references through their source resistance
vvrefp refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vvrefn refn_src 0 {vrefn}
rrefn refn_src vrefn 10

* ladder with tile 3 in its place
xseg1 vrefn a1 a2 a3 t4 0 ladder_segment
xseg2 t4 b1 b2 b3 t8 0 ladder_segment
xtile t8 t12 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac bus cclk en0 en1 en2 d0 d1 d2 vdda 0 tile
xseg4 t12 c1 c2 c3 t16 0 ladder_segment
xseg5 t16 e1 e2 e3 t20 0 ladder_segment
xseg6 t20 f1 f2 f3 t24 0 ladder_segment
xseg7 t24 g1 g2 g3 t28 0 ladder_segment
xseg8 t28 h1 h2 h3 t32 0 ladder_segment
xseg9 t32 i1 i2 i3 t36 0 ladder_segment
xseg10 t36 j1 j2 j3 t40 0 ladder_segment
xseg11 t40 k1 k2 k3 t44 0 ladder_segment
xseg12 t44 l1 l2 l3 t48 0 ladder_segment
xseg13 t48 m1 m2 m3 t52 0 ladder_segment
xseg14 t52 n1 n2 n3 t56 0 ladder_segment
xseg15 t56 o1 o2 o3 t60 0 ladder_segment
xseg16 t60 p1 p2 p3 t64 0 ladder_segment
xseg17 t64 r1 r2 r3 t68 0 ladder_segment
xseg18 t68 u1 u2 u3 t72 0 ladder_segment
xseg19 t72 w1 w2 w3 t76 0 ladder_segment
xseg20 t76 y1 y2 y3 vrefp 0 ladder_segment

* select lines parked by kit cells as the logic drives them: quarter gates and tile gate off
vlow low 0 0
vhigh high 0 {vdd}
xselq0 qs0 high vdda 0 sg13g2_inv_1
xselq1 qs1 high vdda 0 sg13g2_inv_1
xselq2 qs2 high vdda 0 sg13g2_inv_1
xselq3 qs3 high vdda 0 sg13g2_inv_1
xselqb0 qsb0 low vdda 0 sg13g2_inv_1
xselqb1 qsb1 low vdda 0 sg13g2_inv_1
xselqb2 qsb2 low vdda 0 sg13g2_inv_1
xselqb3 qsb3 low vdda 0 sg13g2_inv_1
xsels s high vdda 0 sg13g2_inv_1
xselsb sb low vdda 0 sg13g2_inv_1
xselcal cal high vdda 0 sg13g2_inv_1

* enables on, from the logic's output cells
xen0 en0 low vdda 0 sg13g2_inv_1
xen1 en1 low vdda 0 sg13g2_inv_1
xen2 en2 low vdda 0 sg13g2_inv_1

* the tile's lines outside it, estimated as in the comparator array
cselline s 0 15f
csbline sb 0 15f
cenline0 en0 0 15f
cenline1 en1 0 15f
cenline2 en2 0 15f
cdline0 d0 0 15f
cdline1 d1 0 15f
cdline2 d2 0 15f

* the rest of the DAC line: 20 more tile gates and the line itself, estimated
cdacrest dac 0 105f

* clock through 50 ohm into the clock tree
vclk clk_src 0 pulse(0 {vdd} {tedge0-trise/2} {trise} {trise} {tper/2-trise} {tper})
rclk clk_src clk 50
xclock clk hold holdb cclk lclk vdda 0 clock_tree
xlclkload lclkout lclk vdda 0 sg13g2_inv_1

* input mux on VIN, with the other 14 tiles on the bus and the comparator clock
* Their 42 comparators' inputs and clock gates are estimated (86 and 150 fF), and their cclk
* wire is the drawn tile's extraction, 44 fF a tile. Their bus wire (53 fF a tile) is left
* out: the first-cut input mux cannot move 0.8 pF more by 20 mV within one track phase near
* 0.6 V at ss_cold, so the overdrive could not be set. The aperture bench carries it.
xmux vin dac cal hold holdb cclk bus vdda 0 input_mux
.param other_tiles=14 cclk_wire=44f
cbusrest bus 0 86f
ccclkrest cclk 0 {150f + other_tiles*cclk_wire}

* VIN through 50 ohm, changed one nanosecond after each sampling edge
* The first pass climbs in 2 mV steps, one per cycle, to find where the tile trips once the
* pedestal of the sampling switch and the kick of the firing comparators are included. The
* second pass then alternates 10 mV above and below that trip point: above before odd edges,
* below before even ones.
.param stair=1 square=0 vcentre={vtap}
.func ramped(u) {floor(u) + min(1, max(0, (u-floor(u))*tper/trise))}
bvin vin_src 0 v = vcentre + stair*(2m*ramped((time-tedge0-1n)/tper) - 24m)
+ + square*overdrive*(1 - 2*(floor((time-tedge0-1n)/tper) - 2*floor((time-tedge0-1n)/(2*tper))))
rvin vin_src vin 50

* capture inputs of the logic
xcap0 cap0 d0 vdda 0 sg13g2_inv_1
xcap1 cap1 d1 vdda 0 sg13g2_inv_1
xcap2 cap2 d2 vdda 0 sg13g2_inv_1

.save v(cclk) v(d0) v(d1) v(d2) v(bus) v(clk)
.tran 10p {tstop}

.csparam vdd={vdd} tedge0={tedge0} tper={tper} vtap={vtap}

.control
set num_threads=1

* find the trip: the last cycle before every output reads high
run
let half = vdd/2
let cycle = 2
let trip = 0
while cycle < 25
  let strobe = tedge0 + (cycle+1)*tper - 0.2n
  meas tran high0 find v(d0) at=$&strobe
  meas tran high1 find v(d1) at=$&strobe
  meas tran high2 find v(d2) at=$&strobe
  if high0 > half & high1 > half & high2 > half
    let trip = vtap - 24m + 2m*(cycle - 1.5)
    break
  end
  let cycle = cycle + 1
end
if trip = 0
  echo "tile: no trip found within 24 mV of the tap"
  quit 1
end
let pedestal_mv = 1e3*(trip - vtap)
echo "trip_offset_mv = $&pedestal_mv"

* decide 10 mV above and below the trip
alterparam stair=0
alterparam square=1
alterparam vcentre=$&trip
reset
run
let half = vdd/2
let before5 = tedge0+5*tper-1n
let before6 = tedge0+6*tper-1n

* clock to valid output, rising decision (edge 5, input above) and falling (edge 6)
meas tran up0 trig v(cclk) val=$&half td=$&before5 rise=1 targ v(d0) val=$&half td=$&before5 rise=1
meas tran up1 trig v(cclk) val=$&half td=$&before5 rise=1 targ v(d1) val=$&half td=$&before5 rise=1
meas tran up2 trig v(cclk) val=$&half td=$&before5 rise=1 targ v(d2) val=$&half td=$&before5 rise=1
meas tran down0 trig v(cclk) val=$&half td=$&before6 rise=1 targ v(d0) val=$&half td=$&before6 fall=1
meas tran down1 trig v(cclk) val=$&half td=$&before6 rise=1 targ v(d1) val=$&half td=$&before6 fall=1
meas tran down2 trig v(cclk) val=$&half td=$&before6 rise=1 targ v(d2) val=$&half td=$&before6 fall=1
let up0_ns = 1e9*up0
let down0_ns = 1e9*down0
let up1_ns = 1e9*up1
let down1_ns = 1e9*down1
let up2_ns = 1e9*up2
let down2_ns = 1e9*down2
echo "clk_to_out_ns = $&up0_ns"
echo "clk_to_out_ns = $&down0_ns"
echo "clk_to_out_ns = $&up1_ns"
echo "clk_to_out_ns = $&down1_ns"
echo "clk_to_out_ns = $&up2_ns"
echo "clk_to_out_ns = $&down2_ns"
.endc
.end
