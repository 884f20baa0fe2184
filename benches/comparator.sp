* comparator testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param cm=0.625 overdrive=10m offset_try=0

* supplies
Vsupply vdd 0 {vdd}
Vcomparator vdd_dut 0 {vdd}

* sampling control and comparator clock
Vclock clock_source 0 PULSE(0 {vdd} 1.2n 100p 100p 2.4n 5n)
Rclock clock_source clock_in 50
Xclock cclk clock_in vdd 0 sg13g2_buf_1
* spine segment next to the cell, about 60 um of metal 3
Cspine cclk 0 10f

* enable from the logic, launched on the falling edge
Venable enable_source 0 PWL(0 {vdd} 18.7n {vdd} 18.8n 0)
Xenable en enable_source vdd 0 sg13g2_buf_1

* held input bus
Vbus bus_source 0 {cm+offset_try}
Rbus bus_source bus 100k
XChold bus 0 cap_cmim w=22.4u l=22.4u

* ladder tap, about 600 ohm Thevenin
Vtap tap_source 0 PWL(0 {cm+overdrive} 2.7n {cm+overdrive} 2.8n {cm-overdrive} 7.7n {cm-overdrive} 7.8n {cm+overdrive} 12.7n {cm+overdrive} 12.8n {cm-overdrive} 17.7n {cm-overdrive} 17.8n {cm+overdrive})
XRtap tap_source tap 0 rppd w=1u l=2.1u m=1 b=0
XCtap tap 0 cap_cmim w=25.8u l=25.8u

* device under test and its loads
Xdut bus tap cclk en q qb vdd_dut 0 comparator
Xload_q d_dummy q vdd 0 sg13g2_inv_1
Xload_qb d qb vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(cclk) v(q) v(qb) v(bus) v(tap) v(vdd) i(Vcomparator)
tran 5p 35n

* thresholds from the supply
meas tran supply find v(vdd) at=1n
let half=supply/2

* decision times, positive at 6.2 ns and negative at 11.2 ns
meas tran clock_pos when v(cclk)=half rise=1 td=6n
meas tran q_pos when v(q)=half rise=1 td=6n
meas tran qb_pos when v(qb)=half fall=1 td=6n
meas tran clock_neg when v(cclk)=half rise=1 td=11n
meas tran q_neg when v(q)=half fall=1 td=11n
meas tran qb_neg when v(qb)=half rise=1 td=11n
let decision_pos_ns=(max(q_pos,qb_pos)-clock_pos)*1e9
let decision_neg_ns=(max(q_neg,qb_neg)-clock_neg)*1e9
let decision_ns=max(decision_pos_ns,decision_neg_ns)

* energy per cycle, enabled and gated off
meas tran charge_on integ i(Vcomparator) from=5n to=15n
meas tran charge_off integ i(Vcomparator) from=25n to=35n
let energy_fj=-charge_on*supply/2*1e15
let gated_fj=-charge_off*supply/2*1e15

* kick on the held bus and on the tap
meas tran bus_before find v(bus) at=6.1n
meas tran bus_after find v(bus) at=7.6n
meas tran tap_before find v(tap) at=6.1n
meas tran tap_low min v(tap) from=6.1n to=7.6n
let kick_bus_mv=(bus_before-bus_after)*1e3
let kick_tap_mv=(tap_before-tap_low)*1e3

* latch state held while gated off
meas tran q_gated find v(q) at=34n
let held=0
if q_gated > half
  let held=1
end

print decision_ns decision_pos_ns decision_neg_ns energy_fj gated_fj kick_bus_mv kick_tap_mv held

* input-referred offset by binary search on the bus, tap held at cm
* Loop state lives in shell variables because every tran opens a new plot.
alterparam overdrive=0
set low=-32m
set high=32m
set difference_low=-32m
set difference_high=32m
repeat 8
  let middle=($low+$high)/2
  set middle="$&middle"
  alterparam offset_try=$middle
  reset
  tran 10p 4n
  meas tran supply_try find v(vdd) at=1n
  meas tran q_try find v(q) at=3.8n
  meas tran bus_held find v(bus) at=1.15n
  meas tran tap_held find v(tap) at=1.15n
  let difference=bus_held-tap_held
  if q_try > supply_try/2
    set high="$middle"
    set difference_high="$&difference"
  else
    set low="$middle"
    set difference_low="$&difference"
  end
end
let offset_mv=($difference_low+$difference_high)/2*1e3
print offset_mv
.endc
.end
