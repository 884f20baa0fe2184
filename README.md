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
bench, from `signoff run signoff/alnflash.toml` as `.ci/run` makes it in a fresh clone, on
schematic netlists (no layout yet). Whole-ADC rows show the two seeded mismatch samples at
each corner they name, block rows the nominal devices. Figures in bold miss their limit and
are open in `signoff/pending` with the reason. "stopped" marks sample 2 at ss_cold, whose
run stops at 641 ns with 'timestep too small'.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp_codes | at least 16 codes | 16, 16 | | |
| ramp_monotonic | no reversal | 0, 0 | | |
| analog_power | at most 1.0 mW | 0.438, 0.438 | | |
| cal_done | 1 | 1, 1 | 1, stopped | 1, 1 |
| centre_codes | 16 hits | **14, 14** | **11, stopped** | **15**, 16 |
| tile_decision | at most 2.0 ns | 0.61 to 0.93 | 1.15 to 1.59 | 0.51 to 0.75 |
| por_startup | 1 release at 100 ns and 1 ms ramps | 1, 1 | 1, 1 | 1, 1 |
| clock_tree_power | at most 0.28 mW | 0.206, 0.206 | | |
| capture_margin | at least 0 ns | 3.31, 2.45 | 2.25, stopped | 3.67, 2.67 |
| analog_supply_wait | at least 2 uA | 29.9, 29.2 | 21.7, stopped | 41.7, 38.6 |
| analog_supply_sweep | at least 50 uA | 246.5, 246.3 | 210.1, stopped | 303.9, 303.6 |
| trip_sigma (reported) | 7.5 mV | 8.16, 8.60 | 9.28, stopped | 8.29, 8.33 |
| sweep_bus_error (reported) | 0.1 mV | 3.68, 3.80 | 38.2, stopped | 0.32, 0.33 |
| comparator_decision | at most 1.5 ns | 0.71 | 1.16 | 0.60 |
| comparator_energy | at most 60 fJ at tt | 50.4 | | |
| comparator_gated | at most 10 fJ at tt | 2.89 | | |
| comparator_solver_trip | at most 0.2 mV | **0.70** | **1.09** | 0.016 |
| ladder_thevenin | at most 1000 ohm | 623 | 674 | 571 |
| dac_residual | at most 0.1 mV | **4.16** | **104.5** | **2.19** |
| aperture_spread | at most 10 ps | **122** | **465** | **11.9** |
| hold_lead | at least 100 ps | 229 | 351 | 170 |
| hold_lag | at least 100 ps | 256 | 410 | 184 |

The whole-ADC rows at tt pass except centre_codes: calibration reads each trip a few
millivolts high while the DAC path recovers from the comparators' kick, and on each sample
two thresholds have no comparator close enough to absorb that (see
`doc/failures/calibration-bias-from-dac-recovery.rst`). `doc/runs.rst` gives the CPU time
of every run, and `doc/design_review.rst` the review's findings with the run that covers
each.

## Setting up and running

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the open tools that the
build calls (xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys) on `PATH`,
and the sign-off command `signoff`. The project uses `signoff` to judge every figure: only
a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that what
failed is on the list in `signoff/pending`.

Run the whole ADC at typical and print its codes (this builds the netlists and the logic
library first; the transistor run takes about 40 minutes of one core):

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
| `design/CELL/` | Leaf cells as xschem schematics and symbols: comparator, ladder_segment, tap_switch, input_mux, clock_tree, por |
| `spice/` | The levels above as SPICE subcircuits: tile, comparator array, core, logic interface, top (alnflash) |
| `rtl/` | The calibration engine and summing encoder in SystemVerilog, and the d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each bench in `signoff/alnflash.toml` |
| `scripts/` | Measurements that the benches' figures come from, and the generator of the logic interface |
| `tests/` | Tests of the measurements and the logic testbench, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, run table and design notes |

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| adc | The whole macro: supply ramp with RECAL low, power-on reset, calibration, a 32-sample half-LSB ramp and the 16 code centres at 200 MS/s | cal_done, ramp_codes, ramp_reversals, centre_hits, analog_power_mw, clock_tree_mw, idd_wait_ua, idd_sweep_ua, bus_error_mv, trip_sigma_mv, capture_margin_ns |
| tile | Tile 3 on the full ladder, its bus driven through the input mux and clock tree, each comparator at 10 mV above and below the tile's trip | clk_to_out_ns |
| por | Supply ramps of 100 ns and 1 ms | releases, release_vdd |
| comparator | One comparator on a held bus and a ladder tap | decision_ns, energy_fj, gated_fj, offset_mv, solver_trip_mv |
| ladder | The 80-unit ladder between its references | thevenin_ohm, tap_error_mv |
| aperture | Clock tree and input mux with a 120 mV/ns input ramp at three levels | aperture_spread_ps, hold_lead_ps, hold_lag_ps |
| dac | Ladder, tap mux, input mux and clock tree stepping the DAC as the engine does | residual_s2_mv, residual_s1_mv |
| trip_shift | One comparator's trip in calibration and in conversion at three common modes, by a bisection within one transient (not run in CI) | trip_shift_mv, calibration_offset_mv |

## What is open

`signoff/pending` lists every row and part that is not built or not met yet, with its
reason, and CI prints it after every run. In short: the behavioural model and its rows,
the logic's own benches and flow, the drawn tile, the planted faults, the revised input
and DAC paths of the second plan revision, and the rows that the whole-ADC run does not
meet at the slow and fast corners.
