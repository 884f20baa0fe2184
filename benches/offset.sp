* comparator offset testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param cm=0.625 overdrive=0 offset_try=0 powerup=0 memory=0 gate_time=18.7n

.include $ROOT/benches/comparator_fixture.spi

.control
set num_threads=1
save v(q) v(bus) v(tap) v(vdda)

* search the bus for the trip, tap held at cm
* Nine steps over plus and minus 40 mV leave 0.16 mV of resolution. The figure is the held
* bus less the held tap, so the hold pedestal and the kick up to 1.15 ns are taken out.
echo "offset: binary search on the held bus"
set low=-40m
set high=40m
set difference_low=-40m
set difference_high=40m
repeat 9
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

* report the trip
let offset_mv=($difference_low+$difference_high)/2*1e3
print offset_mv
.endc
.end
