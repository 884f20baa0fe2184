alnflash por: release on a supply ramp, from other initial states and through a supply dip

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tramp=100n
.param thold={max(2u, 0.2*tramp)}
.param state=0 dip=0 vdip=0.5
.param tdip={tramp+thold}
.param tstop={tdip+dip*(1.2u+thold)}

* ramp the supply from zero through a small source resistance
* With dip set, the supply falls to vdip for 1 us after the release and comes back.
vsupply supply 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+100n} {vdd-dip*(vdd-vdip)}
+ {tdip+1.1u} {vdd-dip*(vdd-vdip)} {tdip+1.2u} {vdd})
rsupply supply vdda 1
vvss vss 0 0

* load the block with the kit inverter that crosses into the logic
xpor vdda vss por_n por
xcross por_b por_n vdda vss sg13g2_inv_1

* start the block's own nodes in other states
* State 0 is the plain start from zero. State 1 leaves the delay node charged and the output
* released, as after a short power cycle, 2 the detector reading a good supply, 3 the output
* stage asserted against a charged delay node, and 4 every node at half the supply.
.param high={vdd} half={vdd/2}
.ic v(xpor.detect)={state==4 ? half : 0}
+ v(xpor.trip)={state==2 ? high : (state==4 ? half : 0)}
+ v(xpor.delay)={state==1 ? high : (state==3 ? high : (state==4 ? half : 0))}
+ v(xpor.por)={state==3 ? high : (state==4 ? half : 0)}
+ v(por_n)={state==1 ? high : (state==4 ? half : 0)}

.tran {tstop/4000} {tstop} 0 {tstop/4000} uic

.control
set num_threads=1
save v(vdda) v(por_n) i(vsupply)

* run the ramp and the hold after it
echo "por: supply ramp and hold, dip and initial state as set"
run
wrdata por_wave.txt v(vdda) v(por_n)
echo "por: waveform written to por_wave.txt"

* average the supply current over the last tenth of the hold
let supply_current = -i(vsupply)
let last = length(time) - 1
let first = floor(0.9 * last)
let static_current_ua = mean(supply_current[first,last]) * 1e6
print static_current_ua
.endc

.end
