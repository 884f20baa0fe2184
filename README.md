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

Every analog block is transistors on the kit's sg13_lv devices, and the calibration engine
and encoder run in ngspice through d_cosim. The comparator tile (three comparators, their
ladder segment and tap-switch slice) is drawn by a Magic script, and the whole-ADC runs
simulate its extraction in all 15 places, with each multi-finger device written once with
the kit's multiplier and the shorted dummies left out (layout/merge_fingers.py). The other blocks are simulated from their
schematics. The behavioural model, the logic's own benches and flow, and the datasheet
come next (see [What is open](#what-is-open)).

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
activity. The power-on reset releases the engine once per supply ramp, when VDDA passes
about 0.75 V (0.63 V on fast and 0.84 V on slow transistors, at any temperature), and the
engine waits 131072 cycles (655 us) so that a supply ramp of up to 1 ms and the references
have ended before it sweeps. A RECAL pulse starts a new calibration.

## Results

The table gives each row of the specification and of the project's configuration that has a
bench, from the `signoff sim` runs of this revision listed in `doc/runs.rst` (the whole-ADC
rows from the section on the merged fingers, the block rows from the section on the tile
decision on the array's clock), and for the por and ladder rows, whose blocks did not
change, from CI on commit 8dbb5fb. CI writes the same decks with the same seeds, so its
figures are the same. Whole-ADC rows give the two
seeded mismatch samples at each corner they name, and simulate the extracted tile with its
fingers merged. The draws follow the netlist's devices, so merging the fingers drew new
samples of the same circuit: on the draws before it the ramp gave 16 and 16 codes, the trip
mean read +0.8 and +2.3 mV at ff_hot and the trip spread 10.7 and 7.9 mV at tt. The
tile row reads the extracted tile. Every other row simulates the block's schematic on
nominal devices, so the dac rows do not yet carry the drawn tile's wire on the DAC line. Figures in bold miss their limit and are open in `signoff/pending` with
the reason.

| Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ramp_codes | at least 16 codes | extracted tile | **16, 15** | | |
| ramp_monotonic | no reversal | extracted tile | 0, 0 | | |
| analog_power | at most 1.0 mW | extracted tile | 0.618, 0.620 | | |
| cal_done | 1 | extracted tile | 1, 1 | 1, 1 | 1, 1 |
| centre_codes | 16 hits | extracted tile | 16, 16 | **13, 14** | 16, 16 |
| tile_decision | at most 2.0 ns | extracted tile | 0.93 to 1.02 | 1.74 to 1.76 | 0.73 to 0.80 |
| tile_decision_ss_hot | at most 2.0 ns, ss at 125 C and 1.08 V | extracted tile | | 1.51 to 1.66 | |
| clock_tree_power | at most 0.28 mW | extracted tile | **0.364, 0.364** | | |
| capture_margin | at least 0 ns | extracted tile | 3.13, 2.94 | 1.83, 1.56 | 3.45, 3.46 |
| analog_supply_wait | at least 2 uA | extracted tile | 70.9, 68.1 | 39.6, 38.7 | 149.5, 148.8 |
| analog_supply_sweep | at least 50 uA | extracted tile | 2285, 2287 | 1971, 1974 | 2905, 2907 |
| trip_mean | within 3 mV | extracted tile | +2.8, +1.5 | **+6.9, +4.4** | **+3.5**, +3.0 |
| trip_spread | at most 7.5 mV | extracted tile | 5.6, **9.1** | 7.4, **12.0** | 6.4, **10.4** |
| sweep_bus_error (reported) | 0.1 mV | extracted tile | 6.1, 5.8 | 27.8, 28.5 | 2.01, 1.99 |
| por_startup | 1 release at 100 ns and 1 ms ramps | schematic | 1, 1 | 1, 1 | 1, 1 |
| por_startup_range | 1 release at both ramps, 1.08 and 1.32 V, -40 and 125 C | schematic | 1 each | 1 each | 1 each |
| por_states | 1 release from each of 4 states | schematic | 1 each | 1 each | 1 each |
| por_power_cycle | 2 releases | schematic | 2 | 2 | 2 |
| por_brownout (reported) | 2 releases | schematic | 1 | 1 | 1 |
| comparator_decision | at most 1.5 ns | schematic | 0.57 | 0.92 | 0.48 |
| comparator_energy | at most 60 fJ at tt | schematic | 54.7 | | |
| comparator_gated | at most 10 fJ at tt | schematic | 5.23 | | |
| comparator_gated_state, comparator_powerup_state | 1 | schematic | 1, 1 | 1, 1 | 1, 1 |
| comparator_solver_trip | at most 0.2 mV | schematic | 0.074 | 0.012 | 0.047 |
| comparator_offset_sigma | at most 7.5 mV, 16 samples at 0.625 V common mode | schematic | 7.06 | 7.02 | 7.04 |
| ladder_thevenin | at most 1000 ohm | schematic | 623 | 674 | 571 |
| dac_residual | at most 0.1 mV | schematic | **0.224** | **2.82** | **0.118** |
| dac_residual_own_tap | at most 0.1 mV | schematic | **0.628** | **3.57** | **0.701** |
| select_oxide | at most 1.32 V | schematic | 1.223 | 1.113 | **1.344** |
| aperture_spread | at most 10 ps | schematic | **137** | **118** | **32.9** |
| pedestal_difference | within 0.2 mV | schematic | **-2.09** | **-7.89** | **-0.70** |
| hold_lead | at least 100 ps | schematic | 338 | 515 | 247 |
| hold_lag | at least 100 ps | schematic | 293 | 482 | 205 |

The offset bench holds the comparator's inputs at 0.625 V, the lowest threshold. The
comparators that serve the higher thresholds, up to 0.975 V, have a larger offset sigma.

The power-on reset's release no longer moves with temperature
(see `doc/failures/por-threshold-at-crossed-corners.rst`). The tile bench loads the
comparator clock with the drawn wire of the other 14 tiles, and the aperture bench loads
the comparator clock and the bus with the wire of all 15, as in the macro. The tile decides
within 2.0 ns at every corner on that load because the drawn comparator carries less wire
on its outputs and on the clock and its latch devices are shorter (see
`doc/failures/tile-decision-on-the-array-clock.rst`).

The drawn tile's own configuration, `signoff/alnflash_tile.toml`, has no DRC error, an
LVS match and 795 fF of wiring, catches the planted layout fault, and ends SIGNOFF PASS
(CI on commit 9985a3f).

All six adc runs calibrate. The code centres hit 16 and 16 at tt and ff_hot, and 13 and 14
at ss_cold, where the first-cut input mux leaves the held bus 28 to 30 mV from the selected
tap during the sweep and the recorded trips lie about 4 mV above their taps (see
`doc/failures/tile-wire-in-the-whole-adc.rst`). `doc/crossed_corners.rst` gives the
blocks at the crossed corners, `doc/runs.rst` the CPU time of every run, and
`doc/design_review.rst` the review's findings with the run that covers each.

## Setting up and running

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the open tools that the
build calls (xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, Magic, KLayout's Python module) on `PATH`,
and the sign-off command `signoff`. The project uses `signoff` to judge every figure: only
a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that what
failed is on the list in `signoff/pending`.

Run the whole ADC at typical and print its codes (this builds the netlists and the logic
library first; a transistor run took about 60 minutes of one core with the machine full):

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
the logic's own benches and flow, the datasheet, the bootstrapped input legs, the DAC path's
residual, a tile floorplan with less wire on the bus and the taps, the trips'
centring and spread in the whole ADC, and a whole-ADC run within the plan's 20 minutes of
one core.

The model's SNDR row is not only waiting for the model. The transistor macro as built
already misses it on a full-scale near-Nyquist sine at every corner, and at ss_cold the
first-cut input mux's transmission gates barely conduct near 0.6 V, so the bus cannot
follow a fast fall within the tracking time and the lowest codes are never returned. No
calibration recovers that, so the row stays open until the input path is replaced.
