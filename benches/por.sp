alnflash por: release on a supply ramp

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tramp=100n
.param thold={max(2u, 0.2*tramp)}

* ramp the supply from zero through a small source resistance
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdda 1
vvss vss 0 0

* load the block with the kit inverter that crosses into the logic
xpor vdda vss por_n por
xcross por_b por_n vdda vss sg13g2_inv_1

.tran {(tramp+thold)/4000} {tramp+thold} 0 {(tramp+thold)/4000}

.control
set num_threads=1
save v(vdda) v(por_n) i(vsupply)

* run the ramp and the hold after it
echo "por: supply ramp and hold"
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
