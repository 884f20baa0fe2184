* comparator testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param cm=0.625 overdrive=10m offset_try=0 powerup=0 memory=0 gate_time=18.7n

.include $ROOT/benches/comparator_fixture.spi

.control
set num_threads=1
save v(cclk) v(q) v(qb) v(bus) v(tap) v(vdda) i(Vcomparator) i(Vclock_pin) i(Venable_pin)

* input-referred offset by binary search on the bus, tap held at cm
* The search runs first, so that the decisions below are taken about the cell's own trip and
* a mismatch sample with a large offset still toggles. Loop state lives in shell variables
* because every tran opens a new plot.
echo "comparator: offset search"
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
  meas tran supply_try find v(vdda) at=1n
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

* keep the trip for the runs below
let trip=($low+$high)/2
set trip="$&trip"

* decisions 10 mV either side of the trip
echo "comparator: decisions, energy and gated-off state"
alterparam overdrive=10m
alterparam offset_try=$trip
reset
tran 5p 35n

* thresholds from the supply
meas tran supply find v(vdda) at=1n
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

* energy per cycle, enabled and gated off, from the supply and the enable pin
meas tran charge_on integ i(Vcomparator) from=5n to=15n
meas tran charge_off integ i(Vcomparator) from=25n to=35n
meas tran enable_on integ i(Venable_pin) from=5n to=15n
meas tran enable_off integ i(Venable_pin) from=25n to=35n

* charge drawn from the clock pin per cycle, rising edges only
let clock_drawn=i(Vclock_pin)*(i(Vclock_pin) gt 0)
meas tran clock_on integ clock_drawn from=5n to=15n
meas tran clock_off integ clock_drawn from=25n to=35n
let clock_fj=clock_on*supply/2*1e15
let clock_gated_fj=clock_off*supply/2*1e15

* gate and comparator together: supply, enable and clock pins
let energy_fj=(enable_on-charge_on+clock_on)*supply/2*1e15
let gated_fj=(enable_off-charge_off+clock_off)*supply/2*1e15

* kick on the held bus and on the tap, deepest point of the high phase
* A slow cell is still pulling the bus down well after its decision, so the whole phase is read.
meas tran bus_before find v(bus) at=6.1n
meas tran bus_low min v(bus) from=6.1n to=8.6n
meas tran tap_before find v(tap) at=6.1n
meas tran tap_low min v(tap) from=6.1n to=8.6n
let kick_bus_mv=(bus_before-bus_low)*1e3
let kick_tap_mv=(tap_before-tap_low)*1e3

* check the last decision held through the low phase after the gate closes
* The high decision of the 16.2 ns firing must still be on q at 20.5 ns, because the logic
* takes it at the next rising edge.
meas tran held_q find v(q) at=20.5n
let last_held=(held_q gt 0.9*supply)

* check q low and qb high while gated off, both clock phases, from the next high phase on
meas tran gated_q_max max v(q) from=23n to=35n
meas tran gated_qb_min min v(qb) from=23n to=35n
let gated_low=(gated_q_max lt 0.1*supply) and (gated_qb_min gt 0.9*supply)

print decision_ns decision_pos_ns decision_neg_ns energy_fj gated_fj clock_fj clock_gated_fj kick_bus_mv kick_tap_mv last_held gated_low

* power-up with en low: supply ramped from 0 V in 100 ns, clock running
echo "comparator: power-up with the gate off"
alterparam powerup=1
reset
tran 20p 110n
meas tran powerup_supply find v(vdda) at=109n
meas tran powerup_q find v(q) at=109n
meas tran powerup_qb find v(qb) at=109n
let powerup_low=(powerup_q lt 0.1*powerup_supply) and (powerup_qb gt 0.9*powerup_supply)
print powerup_low

* latch memory: bus held at the trip, each small step follows a large one of the other sign
echo "comparator: latch memory at 1 and 3 mV"
alterparam powerup=0
alterparam overdrive=0
alterparam memory=1
alterparam gate_time=100n
reset
tran 5p 38.6n
meas tran supply_memory find v(vdda) at=1n
meas tran memory_0 find v(q) at=3.5n
meas tran memory_1 find v(q) at=8.5n
meas tran memory_2 find v(q) at=13.5n
meas tran memory_3 find v(q) at=18.5n
meas tran memory_4 find v(q) at=23.5n
meas tran memory_5 find v(q) at=28.5n
meas tran memory_6 find v(q) at=33.5n
meas tran memory_7 find v(q) at=38.5n
let threshold=supply_memory/2
let memory_errors=(memory_0 lt threshold) + (memory_1 gt threshold) + (memory_2 lt threshold) + (memory_3 gt threshold) + (memory_4 gt threshold) + (memory_5 lt threshold) + (memory_6 gt threshold) + (memory_7 lt threshold)
print memory_errors

* trip under the whole-ADC run's solver settings
* A fine search about the trip is made with the default truncation-error factor and a 10 ps
* step cap, then with the adc bench's factor and cap, and the two trips are compared. The
* option is set after each reset, which would otherwise restore the deck's own.
echo "comparator: trip under the adc bench's solver settings"
alterparam memory=0
alterparam gate_time=18.7n
alterparam overdrive=0
set solver=0
foreach factor 7 20
  set cap=100p
  if $factor = 7
    set cap=10p
  end
  let fine_low = $trip - 1e-3
  let fine_high = $trip + 1e-3
  set fine_low="$&fine_low"
  set fine_high="$&fine_high"
  repeat 10
    let middle=($fine_low + $fine_high)/2
    set middle="$&middle"
    alterparam offset_try=$middle
    reset
    option trtol=$factor
    tran 10p 4n 0 $cap
    meas tran supply_fine find v(vdda) at=1n
    meas tran q_fine find v(q) at=3.8n
    if q_fine > supply_fine/2
      set fine_high="$middle"
    else
      set fine_low="$middle"
    end
  end
  let fine_trip=($fine_low + $fine_high)/2
  if $solver = 0
    set trip_default="$&fine_trip"
  else
    set trip_loose="$&fine_trip"
  end
  set solver=1
end
echo "comparator: trips $trip_default and $trip_loose"
let solver_trip_mv=abs($trip_loose - $trip_default)*1e3
print solver_trip_mv
.endc
.end
