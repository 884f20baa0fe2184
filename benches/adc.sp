alnflash whole ADC: power-up, calibration, ramp and code centres

* The macro at transistor level with the logic in d_cosim. VDD, the references and VIN ramp
* up together with RECAL low, the power-on reset releases the engine, calibration runs, and
* then the input steps through a 32-sample half-LSB ramp and the 16 code centres at 200 MS/s.

.include $ROOT/spice/alnflash.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/logic.spice

.param vdd=1.2 vrefp=1.05 vrefn=0.55
.param tper=5n tedge0=100n tramp=100n trise=100p
* first sampling edge of the stimulus, in clock periods from tedge0
.param nstim=299
.param tstim={tedge0+nstim*tper}
.param vcal=0.8
.param tstop={tstim+52*tper}

* supplies, analog and clock tree apart so that each share is seen
vvdda vdda 0 pwl(0 0 {tramp} {vdd})
vvddclk vddclk 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vdd})

* references with the supply, through their source resistance
vvrefp refp_src 0 pwl(0 0 {tramp} {vrefp})
rrefp refp_src refp 10
vvrefn refn_src 0 pwl(0 0 {tramp} {vrefn})
rrefn refn_src refn 10

* clock through 50 ohm, starting once the supply is up
* Written as a function of time, not as a pulse source: every corner of a pulse is a
* breakpoint, after which ngspice cuts its step to a tenth of the next interval, and the four
* corners a cycle cost about 12 time points. Each edge is a smooth step 1.3 trise long, 80 ps
* from 10 to 90 % as the 100 ps ramps of the pulse, centred where the pulse's edges were.
.func smoothstep(x) {x <= 0 ? 0 : (x >= 1 ? 1 : x*x*(3-2*x))}
.param tclk0={tedge0-0.65*trise} tclkedge={1.3*trise}
.func clkphase(t) {t-tclk0-tper*floor((t-tclk0)/tper)}
bclk clk_src 0 v = {vdd}*(time < tclk0 ? 0 : smoothstep(clkphase(time)/tclkedge) - smoothstep((clkphase(time)-tper/2)/tclkedge))
rclk clk_src clk 50

* recalibrate pin held low
vrecal recal_src 0 0
rrecal recal_src recal 50

* input
* VIN rises with the supply to vcal and stays there through calibration. Then it changes one
* nanosecond after each sampling edge, so that sample m is taken at edge nstim+m: 32 ramp
* steps, then the 16 code centres.
.func level(m) {m < 0 ? vcal : (m < 32 ? 0.60625+0.0125*m : 0.6125+0.025*(m-32))}
.func vstim(u) {level(floor(u)) + (level(floor(u)+1)-level(floor(u)))*min(1, max(0, (u-floor(u))*tper/trise))}
bvin vin_src 0 v = {min(1, time/tramp)*vstim((time-tstim+tper-1n)/tper - 1)}
rvin vin_src vin 50

xadc vin refp refn clk recal code0 code1 code2 code3 cal_done vdda vddclk vddd 0 0 alnflash

* output pins loaded as by the next stage
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccaldone cal_done 0 10f

.save v(code0) v(code1) v(code2) v(code3) v(cal_done) v(vin) v(clk)
.save v(xadc.por_n) v(xadc.cal) v(xadc.s0) v(xadc.en0) v(xadc.en1) v(xadc.en2) v(xadc.xcore.bus) v(xadc.xcore.dac)
.save v(xadc.d0) v(xadc.d1) v(xadc.d2) v(xadc.d3) v(xadc.d4) v(xadc.d5) v(xadc.d6) v(xadc.d7)
.save v(xadc.d8) v(xadc.d9) v(xadc.d10) v(xadc.d11) v(xadc.d12) v(xadc.d13) v(xadc.d14) v(xadc.d15)
.save v(xadc.d16) v(xadc.d17) v(xadc.d18) v(xadc.d19) v(xadc.d20) v(xadc.d21) v(xadc.d22) v(xadc.d23)
.save v(xadc.d24) v(xadc.d25) v(xadc.d26) v(xadc.d27) v(xadc.d28) v(xadc.d29) v(xadc.d30) v(xadc.d31)
.save v(xadc.d32) v(xadc.d33) v(xadc.d34) v(xadc.d35) v(xadc.d36) v(xadc.d37) v(xadc.d38) v(xadc.d39)
.save v(xadc.d40) v(xadc.d41) v(xadc.d42) v(xadc.d43) v(xadc.d44)
.save v(refn) v(xadc.xcore.xarray.xtile1.t1) v(xadc.xcore.xarray.xtile1.t2) v(xadc.xcore.xarray.xtile1.t3) v(xadc.xcore.xarray.t4) v(xadc.xcore.xarray.xtile2.t1)
.save v(xadc.xcore.xarray.xtile2.t2) v(xadc.xcore.xarray.xtile2.t3) v(xadc.xcore.xarray.t8) v(xadc.xcore.xarray.xtile3.t1) v(xadc.xcore.xarray.xtile3.t2) v(xadc.xcore.xarray.xtile3.t3)
.save v(xadc.xcore.xarray.t12) v(xadc.xcore.xarray.xtile4.t1) v(xadc.xcore.xarray.xtile4.t2) v(xadc.xcore.xarray.xtile4.t3) v(xadc.xcore.xarray.t16) v(xadc.xcore.xarray.xtile5.t1)
.save v(xadc.xcore.xarray.xtile5.t2) v(xadc.xcore.xarray.xtile5.t3) v(xadc.xcore.xarray.t20) v(xadc.xcore.xarray.xtile6.t1) v(xadc.xcore.xarray.xtile6.t2) v(xadc.xcore.xarray.xtile6.t3)
.save v(xadc.xcore.xarray.t24) v(xadc.xcore.xarray.xtile7.t1) v(xadc.xcore.xarray.xtile7.t2) v(xadc.xcore.xarray.xtile7.t3) v(xadc.xcore.xarray.t28) v(xadc.xcore.xarray.xtile8.t1)
.save v(xadc.xcore.xarray.xtile8.t2) v(xadc.xcore.xarray.xtile8.t3) v(xadc.xcore.xarray.t32) v(xadc.xcore.xarray.xtile9.t1) v(xadc.xcore.xarray.xtile9.t2) v(xadc.xcore.xarray.xtile9.t3)
.save v(xadc.xcore.xarray.t36) v(xadc.xcore.xarray.xtile10.t1) v(xadc.xcore.xarray.xtile10.t2) v(xadc.xcore.xarray.xtile10.t3) v(xadc.xcore.xarray.t40) v(xadc.xcore.xarray.xtile11.t1)
.save v(xadc.xcore.xarray.xtile11.t2) v(xadc.xcore.xarray.xtile11.t3) v(xadc.xcore.xarray.t44) v(xadc.xcore.xarray.xtile12.t1) v(xadc.xcore.xarray.xtile12.t2) v(xadc.xcore.xarray.xtile12.t3)
.save v(xadc.xcore.xarray.t48) v(xadc.xcore.xarray.xtile13.t1) v(xadc.xcore.xarray.xtile13.t2) v(xadc.xcore.xarray.xtile13.t3) v(xadc.xcore.xarray.t52) v(xadc.xcore.xarray.xtile14.t1)
.save v(xadc.xcore.xarray.xtile14.t2) v(xadc.xcore.xarray.xtile14.t3) v(xadc.xcore.xarray.t56) v(xadc.xcore.xarray.xtile15.t1) v(xadc.xcore.xarray.xtile15.t2) v(xadc.xcore.xarray.xtile15.t3)
.save v(xadc.xcore.xarray.t60) v(xadc.xcore.xarray.xtile16.t1) v(xadc.xcore.xarray.xtile16.t2) v(xadc.xcore.xarray.xtile16.t3) v(xadc.xcore.xarray.t64) v(xadc.xcore.xarray.xtile17.t1)
.save v(xadc.xcore.xarray.xtile17.t2) v(xadc.xcore.xarray.xtile17.t3) v(xadc.xcore.xarray.t68) v(xadc.xcore.xarray.xtile18.t1) v(xadc.xcore.xarray.xtile18.t2) v(xadc.xcore.xarray.xtile18.t3)
.save v(xadc.xcore.xarray.t72) v(xadc.xcore.xarray.xtile19.t1) v(xadc.xcore.xarray.xtile19.t2) v(xadc.xcore.xarray.xtile19.t3) v(xadc.xcore.xarray.t76) v(xadc.xcore.xarray.xtile20.t1)
.save v(xadc.xcore.xarray.xtile20.t2) v(xadc.xcore.xarray.xtile20.t3) v(refp)
.save i(vvdda) i(vvddclk) i(vvrefp) i(vvrefn)

* step cap
* The kit's PSP103 devices have no voltage limiting, so a long step taken as a latch
* regenerates can put a node at kilovolts in the first Newton iterate. The model then
* returns NaN, every retry starts from it, and the run stops with 'timestep too small'. One
* of twelve runs still stopped that way with a 100 ps cap, so the cap is 50 ps.
.tran 0.25n {tstop} 0 50p

* solver settings for the long run
* ngspice cuts the truncation-error factor to 1 in a deck with XSPICE devices. With the step
* capped, a factor of 20 only trims the points near edges; the solver slice in the run table
* shows what it does to the bus and the decisions.
.option xtrtol=20

* analog power over the conversion, with unselected comparators off
.meas tran ivdda avg i(vvdda) from={tstim-tper} to={tstop}
.meas tran ivddclk avg i(vvddclk) from={tstim-tper} to={tstop}
.meas tran ivrefp avg i(vvrefp) from={tstim-tper} to={tstop}
.meas tran ivrefn avg i(vvrefn) from={tstim-tper} to={tstop}
.meas tran analog_power_mw param='-1e3*(ivdda*vdd + ivddclk*vdd + ivrefp*vrefp + ivrefn*vrefn)'
.meas tran clock_tree_mw param='-1e3*ivddclk*vdd'
.meas tran ladder_mw param='-1e3*(ivrefp*vrefp + ivrefn*vrefn)'

.csparam tper={tper} tedge0={tedge0} nstim={nstim} tstop={tstop} tramp={tramp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
echo "clock_period_s = $&tper"
echo "first_edge_s = $&tedge0"
echo "stimulus_edge = $&nstim"
echo "run_end_s = $&tstop"
echo "supply_ramp_s = $&tramp"

* supply currents on the simulator's own time points
wrdata adc_supply.txt i(vvdda) i(vvddclk) i(vvrefp) i(vvrefn)

* logic levels and analog nodes on a 0.25 ns grid
linearize
wrdata adc_wave.txt v(code0) v(code1) v(code2) v(code3) v(cal_done) v(vin) v(clk) v(xadc.por_n) v(xadc.cal) v(xadc.s0) v(xadc.en0) v(xadc.en1) v(xadc.en2) v(xadc.xcore.bus) v(xadc.xcore.dac) v(xadc.d0) v(xadc.d1) v(xadc.d2) v(xadc.d3) v(xadc.d4) v(xadc.d5) v(xadc.d6) v(xadc.d7) v(xadc.d8) v(xadc.d9) v(xadc.d10) v(xadc.d11) v(xadc.d12) v(xadc.d13) v(xadc.d14) v(xadc.d15) v(xadc.d16) v(xadc.d17) v(xadc.d18) v(xadc.d19) v(xadc.d20) v(xadc.d21) v(xadc.d22) v(xadc.d23) v(xadc.d24) v(xadc.d25) v(xadc.d26) v(xadc.d27) v(xadc.d28) v(xadc.d29) v(xadc.d30) v(xadc.d31) v(xadc.d32) v(xadc.d33) v(xadc.d34) v(xadc.d35) v(xadc.d36) v(xadc.d37) v(xadc.d38) v(xadc.d39) v(xadc.d40) v(xadc.d41) v(xadc.d42) v(xadc.d43) v(xadc.d44) v(refn) v(xadc.xcore.xarray.xtile1.t1) v(xadc.xcore.xarray.xtile1.t2) v(xadc.xcore.xarray.xtile1.t3) v(xadc.xcore.xarray.t4) v(xadc.xcore.xarray.xtile2.t1) v(xadc.xcore.xarray.xtile2.t2) v(xadc.xcore.xarray.xtile2.t3) v(xadc.xcore.xarray.t8) v(xadc.xcore.xarray.xtile3.t1) v(xadc.xcore.xarray.xtile3.t2) v(xadc.xcore.xarray.xtile3.t3) v(xadc.xcore.xarray.t12) v(xadc.xcore.xarray.xtile4.t1) v(xadc.xcore.xarray.xtile4.t2) v(xadc.xcore.xarray.xtile4.t3) v(xadc.xcore.xarray.t16) v(xadc.xcore.xarray.xtile5.t1) v(xadc.xcore.xarray.xtile5.t2) v(xadc.xcore.xarray.xtile5.t3) v(xadc.xcore.xarray.t20) v(xadc.xcore.xarray.xtile6.t1) v(xadc.xcore.xarray.xtile6.t2) v(xadc.xcore.xarray.xtile6.t3) v(xadc.xcore.xarray.t24) v(xadc.xcore.xarray.xtile7.t1) v(xadc.xcore.xarray.xtile7.t2) v(xadc.xcore.xarray.xtile7.t3) v(xadc.xcore.xarray.t28) v(xadc.xcore.xarray.xtile8.t1) v(xadc.xcore.xarray.xtile8.t2) v(xadc.xcore.xarray.xtile8.t3) v(xadc.xcore.xarray.t32) v(xadc.xcore.xarray.xtile9.t1) v(xadc.xcore.xarray.xtile9.t2) v(xadc.xcore.xarray.xtile9.t3) v(xadc.xcore.xarray.t36) v(xadc.xcore.xarray.xtile10.t1) v(xadc.xcore.xarray.xtile10.t2) v(xadc.xcore.xarray.xtile10.t3) v(xadc.xcore.xarray.t40) v(xadc.xcore.xarray.xtile11.t1) v(xadc.xcore.xarray.xtile11.t2) v(xadc.xcore.xarray.xtile11.t3) v(xadc.xcore.xarray.t44) v(xadc.xcore.xarray.xtile12.t1) v(xadc.xcore.xarray.xtile12.t2) v(xadc.xcore.xarray.xtile12.t3) v(xadc.xcore.xarray.t48) v(xadc.xcore.xarray.xtile13.t1) v(xadc.xcore.xarray.xtile13.t2) v(xadc.xcore.xarray.xtile13.t3) v(xadc.xcore.xarray.t52) v(xadc.xcore.xarray.xtile14.t1) v(xadc.xcore.xarray.xtile14.t2) v(xadc.xcore.xarray.xtile14.t3) v(xadc.xcore.xarray.t56) v(xadc.xcore.xarray.xtile15.t1) v(xadc.xcore.xarray.xtile15.t2) v(xadc.xcore.xarray.xtile15.t3) v(xadc.xcore.xarray.t60) v(xadc.xcore.xarray.xtile16.t1) v(xadc.xcore.xarray.xtile16.t2) v(xadc.xcore.xarray.xtile16.t3) v(xadc.xcore.xarray.t64) v(xadc.xcore.xarray.xtile17.t1) v(xadc.xcore.xarray.xtile17.t2) v(xadc.xcore.xarray.xtile17.t3) v(xadc.xcore.xarray.t68) v(xadc.xcore.xarray.xtile18.t1) v(xadc.xcore.xarray.xtile18.t2) v(xadc.xcore.xarray.xtile18.t3) v(xadc.xcore.xarray.t72) v(xadc.xcore.xarray.xtile19.t1) v(xadc.xcore.xarray.xtile19.t2) v(xadc.xcore.xarray.xtile19.t3) v(xadc.xcore.xarray.t76) v(xadc.xcore.xarray.xtile20.t1) v(xadc.xcore.xarray.xtile20.t2) v(xadc.xcore.xarray.xtile20.t3) v(refp)

* leave ngspice
* With .meas cards in the deck, batch mode would run the transient a second time.
quit
.endc
.end
