# alnflash

alnflash is a 4-bit, 200 MS/s flash ADC hard macro for the IHP SG13G2 process. It
digitises one baseband channel (I or Q) of a wideband impulse-radio receiver over an input
range of 0.6 to 1.0 V, so one LSB is 25 mV. Its 45 StrongARM comparators, three on each of
the 15 threshold taps of a resistor ladder, are deliberately small and badly matched. At
power-up the macro sweeps a calibration DAC on the ladder's quarter-LSB taps, keeps for
each threshold the comparator whose trip lies nearest, gates the other 30 off, and from
then on converts continuously. A summing encoder counts the selected comparators that
fire, so any comparator can serve any code. The technique follows C. Donovan and M. P.
Flynn, "A Digital 6-bit ADC in 0.25-um CMOS" (Sections III and V).

Every analog block is transistors on the kit's sg13_lv devices, simulated from
schematics, and the calibration engine and encoder run in ngspice through d_cosim. The
layout of the comparator tile, the behavioural model and the corner work on the revised
input and DAC paths come next (see [What is open](#what-is-open)).

## Block diagram

```
VIN --50R--[VIN gate]--+                               sampling switch, hold capacitor,
                       +-- node A --[S/H]-- bus ------+ kick compensation from cclk
DAC node --[DAC gate]--+                              |
   ^                                                  +--> 45 comparators (+ input)
[tap mux, 81 quarter taps] <-- ladder, 80 rppd units -+    nominal taps (- input)
   ^ 25 boosted select lines from the select drivers
VREFP, VREFN                                               | d[44:0]      ^ en, s, q, cal
CLK --> [clock tree] --> hold, comparator clock, logic clock v            |
VDDA --> [power-on reset] --+--> [calibration engine + summing encoder] --> CODE[3:0], CAL_DONE
RECAL ---------------------+
```

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | Analog supply: comparators, muxes, power-on reset |
| VDDCLK | supply | equal to VDDA | Clock tree, on its own pin so that its share of the power can be measured |
| VDDD, VSSD | supply | equal to VDDA | Logic supply |
| VIN | input | 0.6 to 1.0 V | Analog input, driven through 50 ohm, held steady during calibration |
| VREFP, VREFN | input | 1.05 V, 0.55 V | Ladder ends, two LSB beyond the input range |
| CLK | input | 200 MHz, 50 % | The bus is held and the comparators decide while CLK is high |
| RECAL | input | logic | High resets the engine. Calibration starts when it falls |
| CODE[3:0] | output | logic | Output code, 3 cycles after its sampling edge, 0 until CAL_DONE |
| CAL_DONE | output | logic | High once calibration has completed |

Bring VREFP, VREFN and VIN up with VDDA, not ahead of it: with VDDA at 0 V every PMOS
switch's junctions conduct into its n-well. Calibration then runs without any pin
activity. The power-on reset releases the engine once per supply ramp, and the engine
waits 65536 cycles (328 us) so that a slow supply and the references are in range before
it sweeps. A RECAL pulse starts a new calibration.

## Results

The table gives each row of the specification and of the project's configuration that has a
bench, on schematic netlists (no layout yet). Whole-ADC rows come from `signoff sim
signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot --samples 2`, the same decks that
`signoff run` makes in CI, and give the two seeded mismatch samples at each corner they
name. Block rows come from the same CI run on nominal devices at the three corners (`taskset
-c 0,1 bash .ci/run` on commit 6cae3f1, whose whole-ADC figures agree with the hand runs). Figures in bold miss their limit and are open in `signoff/pending` with
the reason.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp_codes | at least 16 codes | 16, 16 | | |
| ramp_monotonic | no reversal | 0, 0 | | |
| analog_power | at most 1.0 mW | 0.402, 0.402 | | |
| cal_done | 1 | 1, 1 | 1, 1 | 1, 1 |
| centre_codes | 16 hits | 16, 16 | **15, 15** | **15, 15** |
| tile_decision | at most 2.0 ns | 0.63 to 0.91 | 1.10 to 1.56 | 0.54 to 0.72 |
| por_startup | 1 release at 100 ns and 1 ms ramps | 1, 1 | 1, 1 | 1, 1 |
| clock_tree_power | at most 0.28 mW | 0.206, 0.206 | | |
| capture_margin | at least 0 ns | 3.26, 3.13 | 2.29, 2.43 | 3.44, 3.40 |
| analog_supply_wait | at least 2 uA | 45.1, 45.4 | 23.9, 24.6 | 110.4, 111.7 |
| analog_supply_sweep | at least 50 uA | 1620, 1625 | 1376, 1381 | 2003, 2007 |
| trip_mean | within 3 mV | -0.5, -0.2 | -2.3, -1.7 | **6.9, 6.6** |
| trip_spread | at most 7.5 mV | **9.8, 8.5** | **9.3, 8.8** | **9.9, 8.2** |
| sweep_bus_error (reported) | 0.1 mV | 0.58, 0.50 | 14.5, 14.7 | 0.32, 0.37 |
| comparator_decision | at most 1.5 ns | 0.68 | 1.10 | 0.58 |
| comparator_energy | at most 60 fJ at tt | 51.3 | | |
| comparator_gated | at most 10 fJ at tt | 5.57 | | |
| comparator_solver_trip | at most 0.2 mV | 0.002 | 0.010 | 0.000 |
| ladder_thevenin | at most 1000 ohm | 623 | 674 | 571 |
| dac_residual | at most 0.1 mV | **0.42** | **3.54** | 0.089 |
| aperture_spread | at most 10 ps | **101** | **653** | **14.8** |
| pedestal_difference | within 0.2 mV | **-3.04** | **-4.00** | **-2.24** |
| hold_lead | at least 100 ps | 231 | 354 | 172 |
| hold_lag | at least 100 ps | 257 | 411 | 184 |

Every adc run ends since the bench caps its step at 50 ps; with 1 ns most runs stopped with
'timestep too small' (see `doc/failures/adc-timestep-too-small.rst`). At tt the calibration
keeps a comparator for every threshold closely enough for all 16 code centres on both
draws. At ss_cold the DAC path leaves the bus up to 15 mV from its tap at the bottom of the
range, and code 1 takes the code-0 centre. At ff_hot the recorded trips sit about 7 mV above
their taps on average. The held bus swings by about 100 mV while the comparators decide, and
the kick compensation on it does not yet hold every trip within 3 mV of its tap at every
corner (see the notes on the kick compensation). `doc/runs.rst` gives the CPU time of every
run, and `doc/design_review.rst` the review's findings with the run that covers each.

## Setting up and running

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the open tools that the
build calls (xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout's Python module) on `PATH`,
and the sign-off command `signoff`. The project uses `signoff` to judge every figure: only
a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that what
failed is on the list in `signoff/pending`.

Run the whole ADC at typical and print its codes (this builds the netlists and the logic
library first; the transistor run takes about 30 minutes of one core):

```
make adc
```

Run every test, then `signoff run` on each configuration in `signoff/`:

```
make test
```

Both commands install the Python packages they import (numpy and pytest) if they are
missing. `.ci/run` is what continuous integration runs, and it ends in `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `design/CELL/` | Leaf cells as xschem schematics and symbols: comparator, ladder_segment, tap_switch, select_driver, input_mux, clock_tree, por |
| `spice/` | The levels above as SPICE subcircuits: tile, comparator array, core, logic interface, top (alnflash) |
| `rtl/` | The calibration engine and summing encoder in SystemVerilog, and the d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each bench in `signoff/alnflash.toml` |
| `scripts/` | Measurements that the benches' figures come from, and the generator of the logic interface |
| `tests/` | Tests of the measurements and the logic testbench, with their inputs in `tests/cases/` |
| `layout/` | The comparator tile drawn by a Magic Tcl script (`make layout` writes `build/layout/tile.gds`) |
| `signoff/` | The sign-off configurations (the macro, and the drawn tile of kind analog), the locked limits and the list of open items |
| `crossed/` | The crossed corners, run outside CI by `make crossed-corners` |
| `doc/` | Design review, run table and design notes |

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| adc | The whole macro: supply ramp with RECAL low, power-on reset, calibration over steps 6 to 74, a 32-sample half-LSB ramp and the 16 code centres at 200 MS/s | cal_done, ramp_codes, ramp_reversals, centre_hits, analog_power_mw, clock_tree_mw, idd_wait_ua, idd_sweep_ua, bus_error_mv, trip_mean_mv, trip_spread_mv, tap1_shift_mv to tap15_shift_mv, capture_margin_ns |
| tile | Tile 3 on the full ladder, its bus driven through the input mux and clock tree, each comparator at 10 mV above and below the tile's trip | clk_to_out_ns |
| por | Supply ramps of 100 ns and 1 ms, starts from four other states of the block's own nodes, and a 1 us supply dip to 0 V and to 0.5 V after the release | releases, release_vdd |
| comparator | One comparator on a held bus and a ladder tap | decision_ns, energy_fj, gated_fj, gated_low, powerup_low, memory_errors, clock_fj, offset_mv, solver_trip_mv |
| offset | The comparator bench's offset search alone, run on 16 seeded mismatch samples | offset_mv |
| ladder | The 80-unit ladder between its references | thevenin_ohm, tap_error_mv |
| aperture | Clock tree and input mux with a 120 mV/ns input ramp at three levels, and a second mux held from the ladder through the tap mux | aperture_spread_ps, hold_lead_ps, hold_lag_ps, pedestal_vin_625_mv to pedestal_dac_975_mv, pedestal_difference_mv |
| dac | Ladder, tap mux with its select drivers, input mux and clock tree, four settle cycles and then one quarter tap a cycle from step 28 to 52 as the engine sweeps | residual_mv, residual_static_mv, line_high_min_v, line_high_max_v, line_rise_ns |
| trip_shift | One comparator's trip in calibration and in conversion at 0.625, 0.8 and 0.975 V, by a bisection within one transient, with the other 14 of group 0 or group 1 firing and, in conversion, one or two firing on the test tap, about 14 minutes a case and corner (`make trip-shift`, not run in CI) | calibration_offset_625_mv to calibration_offset_975_mv, trip_shift_625_mv to trip_shift_975_mv |

## What is open

`signoff/pending` lists every row and part that is not built or not met yet, with its
reason, and CI prints it after every run. In short: the behavioural model and its rows,
the logic's own benches and flow, the drawn tile, the planted faults, the bootstrapped input
legs and the DAC path at ss_cold, a kick compensation that centres the trips at every
corner, and a whole-ADC run within the plan's 20 minutes of one core.
