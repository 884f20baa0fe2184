# alnflash

alnflash is a 4-bit, 200 MS/s flash ADC hard macro for the IHP SG13G2 process. It
digitises one baseband channel (I or Q) of a wideband impulse-radio receiver over an input
range of 0.6 to 1.0 V, so one LSB is 25 mV. Its 57 StrongARM comparators are deliberately
small and badly matched. At power-up the macro sweeps a calibration DAC across them, keeps
for each of the 15 thresholds the comparator whose trip lies nearest, gates the other 42
off, and from then on converts continuously. A summing encoder counts the selected
comparators that fire, so any comparator can serve any code. The technique follows
C. Donovan and M. P. Flynn, "A Digital 6-bit ADC in 0.25-um CMOS" (Sections III and V).

The macro is at its first cut: every analog block is transistors on the kit's sg13_lv
devices, simulated from schematics, and the calibration engine runs in ngspice through
d_cosim. Layout, the behavioural model and the corner work come next (see
[What is open](#what-is-open)).

## Block diagram

```
VIN --50R--+                                  sampling switch (holds while CLK is high)
           [input mux] -- node A --[S/H]-- bus (hold capacitor) --+--> 57 comparators (+)
DAC node --+  ^ cal                                               |
   ^                                                              |  nominal taps (-)
[tap mux, 81 quarter taps] <-- ladder, 80 rppd units -------------+
VREFP, VREFN                                                      | d[56:0]   ^ en, s, q, cal
CLK --> [clock tree] --> hold, 57 clock gates, logic clock        v           |
VDD --> [power-on reset] --+--> [calibration engine + summing encoder] --> CODE[3:0], CAL_DONE
RECAL ---------------------+
```

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Analog supply: comparators, muxes, power-on reset |
| VDDCLK | supply | equal to VDD | Clock tree, kept apart so that its share of the power can be measured |
| VDDD, VSSD | supply | equal to VDD | Logic supply |
| VIN | input | 0.6 to 1.0 V | Analog input, driven through 50 ohm |
| VREFP, VREFN | input | 1.05 V, 0.55 V | Ladder ends, two LSB beyond the input range |
| CLK | input | 200 MHz, 50 % | The bus is held and the comparators decide while CLK is high |
| RECAL | input | logic | High resets the engine. Calibration starts when it falls |
| CODE[3:0] | output | logic | Output code, 3 cycles after its sampling edge, 0 until CAL_DONE |
| CAL_DONE | output | logic | High once calibration has completed |

Calibration runs at power-up without any pin activity. The power-on reset releases the
engine once per supply ramp, and the engine then waits 65536 cycles (328 us) so that a
slow supply and the references are in range before it sweeps. A RECAL pulse starts a new
calibration at once.

## Key parameters

Figures are from the schematic (no layout yet). Each names the bench and the command that
made it. Runs are listed with their CPU time in `doc/runs.rst`.

| Parameter | ss_cold | tt | ff_hot | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V | 1.08 to 1.32 | corner |
| Temperature | -40 | 27 | 125 | C | -40 to 125 | corner |
| Tile clock to output, 10 mV about the trip, worst of six | 1.28 | 0.69 | 0.50 | ns | at most 2.0 | tile bench, `signoff sim ... tile comparator ladder aperture dac por --corner tt,ss_cold,ff_hot` |
| Power-on reset releases, 100 ns and 1 ms ramps | 1, 1 | 1, 1 | 1, 1 | | exactly 1 | por bench, same command |
| Power-on reset release on the 1 ms ramp | 0.930 | 0.890 | 0.904 | V | below 1.08 | por bench, same command |
| Power-on reset static current | 2.97 | 3.57 | 4.28 | uA | | por bench, same command |
| Comparator decision, 10 mV at 0.625 V | 0.94 | 0.54 | 0.40 | ns | plan: at most 1.5 | comparator bench, same command |
| Comparator energy a decision, with its clock gate | 41 | 54 | 75 | fJ | plan: at most 60 at tt | comparator bench, same command |
| Comparator energy a cycle, gated off | 1.6 | 2.0 | 3.1 | fJ | plan: at most 10 at tt | comparator bench, same command |
| Ladder Thevenin resistance, worst tap | 674 | 623 | 571 | ohm | plan: at most 1000 | ladder bench, same command |
| Ladder current | 185 | 201 | 219 | uA | | ladder bench, same command |
| DAC residual at a decision, S = 2, worst step | 104 | 4.2 | 2.2 | mV | plan: at most 0.1 | dac bench, same command |
| Aperture spread, 0.625 to 0.975 V | 477 | 123 | 12.6 | ps | plan: at most 10 | aperture bench, same command |

The whole-ADC rows (calibration done, ramp codes, monotonic ramp, code centres, analog
power) need the adc bench, whose transistor run takes two to three hours of one core. CI
stops it at the plan's 20-minute budget, so these rows are open; see `doc/runs.rst`. In a
partial run at tt the power-on reset did not release inside the whole ADC, so calibration
did not start; `doc/failures/adc-por-never-released.rst` describes what was seen.

## Setting up and running

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT` and the open tools that
the build calls (xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys) on
`PATH`, and the sign-off command `signoff`. The project uses `signoff` to judge every
figure: only a run whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN`
means that what failed is on the list in `signoff/pending`.

Run the whole ADC at typical and print its codes (this builds the netlists and the logic
library first; the transistor run takes two to three hours of one core):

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
| `scripts/` | Measurements that the benches' figures come from |
| `tests/` | Tests of the measurements and the logic testbench; inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, run table and design notes |

## Testbenches

| Bench | What it runs | Figures |
|---|---|---|
| adc | The whole macro: supply ramp with RECAL low, power-on reset, calibration, a 32-sample half-LSB ramp and the 16 code centres at 200 MS/s | cal_done, ramp_codes, ramp_reversals, centre_hits, analog_power_mw, clock_tree_mw, bus_error_gN_mv, trip_sigma_mv, capture_margin_ns |
| tile | Tile 3 on the full ladder, its bus driven through the input mux and clock tree, each comparator at 10 mV above and below the tile's trip | clk_to_out_ns |
| por | Supply ramps of 100 ns and 1 ms | releases, release_vdd |
| comparator | One comparator on a held bus and a ladder tap | decision_ns, energy_fj, gated_fj |
| ladder | The 80-unit ladder between its references | thevenin_ohm, tap_error_mv |
| aperture | Clock tree and input mux with a 120 mV/ns input ramp at three levels | aperture_spread_ps, hold_lead_ps, hold_lag_ps |
| dac | Ladder, tap mux, input mux and clock tree stepping the DAC as the engine does | residual_s2_mv, residual_s1_mv |

## What is open

`signoff/pending` lists every row and part that is not built or not met yet, with its
reason, and CI prints it after every run. In short: the behavioural model and its rows, the
logic's own benches and flow, the drawn tile, the planted faults, and the rows that the
first cut misses at the slow and fast corners.
