#!/usr/bin/env python3
"""Whole-ADC figures from the adc bench's waveforms"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

COMPARATORS = 45
GROUPS = 3
FIRST_STEP = 6
LAST_STEP = 74
STEPS = LAST_STEP - FIRST_STEP + 1
THRESHOLDS = 15
QUARTER_STEP = 6.25e-3
FIRING_DELAY = 0.3e-9
VREFN = 0.55
RAMP_SAMPLES = 32
CENTRE_SAMPLES = 16
CODE_LATENCY = 3
READ_BEFORE_CAPTURE = 0.2e-9
SCHEDULE = ("clock_period_s", "first_edge_s", "stimulus_edge", "run_end_s", "supply_ramp_s")
SUPPLIES = ("i(vvdda)", "i(vvddclk)", "i(vvrefp)", "i(vvrefn)")


class WaveError(Exception):
    pass


def tap_step(index):
    """DAC step of the nominal tap that comparator index sits on."""
    return 4 * (index // 3 + 1) + 8


def tap_name(step):
    if step == 0:
        return "refn"
    if step == 80:
        return "refp"
    tile, quarter = divmod(step, 4)
    if quarter == 0:
        return f"xadc.xcore.xarray.t{step}"
    return f"xadc.xcore.xarray.xtile{tile + 1}.t{quarter}"


def read_schedule(log_path):
    """Take the bench's timing from the figures that the deck printed."""
    if not log_path.is_file():
        raise WaveError(f"no log at {log_path}")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log_path.read_text(errors="replace")):
        found[name] = float(value)
    missing = [name for name in SCHEDULE if name not in found]
    if missing:
        raise WaveError(f"the log does not give {', '.join(missing)}")
    return {name: found[name] for name in SCHEDULE}


def read_wave(path, repeats=False):
    """Read a wrdata file written with one scale and vector names.

    With repeats, a time point that the simulator wrote twice is kept once (the later row),
    as happens on its own time points at a breakpoint.
    """
    if not path.is_file():
        raise WaveError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path} has no header of vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path} has a garbled line: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise WaveError(f"{path} has rows that do not match its header")
    steps = np.diff(rows[:, 0])
    if repeats:
        if np.any(steps < 0):
            raise WaveError(f"{path} has a time column that goes back")
        rows = rows[np.append(steps > 0, True)]
    elif np.any(steps <= 0):
        raise WaveError(f"{path} has a time column that does not rise")
    return {name: rows[:, index] for index, name in enumerate(names)}


def signal(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return wave[key]
    raise WaveError(f"the waveform file has no vector {name}")


def value_at(wave, name, time):
    times = wave["time"]
    if time < times[0] or time > times[-1]:
        raise WaveError(f"{name} is wanted at {time * 1e9:.2f} ns, outside the run ({times[-1] * 1e9:.2f} ns)")
    return float(np.interp(time, times, signal(wave, name)))


def crossings(wave, name, threshold, rising=None):
    """Times at which a signal crosses the threshold, interpolated (rising, falling or both)."""
    times, values = wave["time"], signal(wave, name)
    above = values > threshold
    if rising is None:
        found = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for index in found:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        result.append(times[index] + share * (times[index + 1] - times[index]))
    return result


def mean_between(wave, name, start, stop):
    """Time average of a vector over a window, trapezoidal on the simulator's own points."""
    times, values = wave["time"], signal(wave, name)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise WaveError(f"no {name} over {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def codes(wave, schedule, vdd, first_sample, count):
    """Codes of consecutive samples, each strobed mid-cycle once its latency has passed."""
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    result = []
    for sample in range(first_sample, first_sample + count):
        edge = schedule["stimulus_edge"] + sample
        strobe = edge0 + (edge + CODE_LATENCY + 0.5) * period
        result.append(sum(int(value_at(wave, f"code{bit}", strobe) > vdd / 2) << bit for bit in range(4)))
    return result


def firings(wave, vdd, group):
    """Clock-pin edges at which the given group fires: rising edges while its first enable is high."""
    edges = crossings(wave, "clk", vdd / 2, rising=True)
    fired = [edge for edge in edges if value_at(wave, f"xadc.en{group}", edge) > vdd / 2]
    if len(fired) < STEPS:
        raise WaveError(f"group {group} fired {len(fired)} times, not {STEPS}")
    # the first run of consecutive firings is the sweep; conversion may enable the comparator later
    period = np.median(np.diff(edges))
    run = [fired[0]]
    for edge in fired[1:]:
        if edge - run[-1] > 1.5 * period:
            break
        run.append(edge)
    if len(run) != STEPS:
        raise WaveError(f"group {group} fired {len(run)} times in a row in the sweep, not {STEPS}")
    return run, period


def calibration(wave, vdd):
    """Flip steps and bus errors of the sweep."""
    flips = [None] * COMPARATORS
    figures = {}
    for group in range(GROUPS):
        fires, period = firings(wave, vdd, group)
        worst_tap, worst_ideal = 0.0, 0.0
        for step, fire in enumerate(fires, start=FIRST_STEP):
            bus = value_at(wave, "xadc.xcore.bus", fire)
            worst_tap = max(worst_tap, abs(bus - value_at(wave, tap_name(step), fire)))
            worst_ideal = max(worst_ideal, abs(bus - (VREFN + step * QUARTER_STEP)))
            for index in range(group, COMPARATORS, GROUPS):
                read = fire + period - READ_BEFORE_CAPTURE
                if flips[index] is None and value_at(wave, f"xadc.d{index}", read) > vdd / 2:
                    flips[index] = step
        figures[f"bus_error_g{group}_mv"] = worst_tap * 1e3
        figures[f"bus_ideal_error_g{group}_mv"] = worst_ideal * 1e3
        figures[f"sweep_g{group}_start_ns"] = fires[0] * 1e9
        figures[f"sweep_g{group}_end_ns"] = fires[-1] * 1e9
    figures["bus_error_mv"] = max(figures[f"bus_error_g{group}_mv"] for group in range(GROUPS))
    return flips, figures


def trip_shifts(flips):
    """Recorded trips less their taps: each tap's mean, the mean over all and the spread.

    A flip at step f puts the trip between steps f - 1 and f, so it is taken at f - 1/2. The
    spread has the quarter-step quantisation, a uniform error of variance step^2 / 12, taken out.
    """
    figures = {}
    valid = [(index, step) for index, step in enumerate(flips) if step not in (None, FIRST_STEP)]
    figures["invalid_comparators"] = COMPARATORS - len(valid)
    if not valid:
        return figures
    shifts = {index: (step - 0.5 - tap_step(index)) * QUARTER_STEP for index, step in valid}
    values = np.array(list(shifts.values()))
    figures["mean_flip_step"] = float(np.mean([step for _, step in valid]))
    figures["trip_mean_mv"] = float(np.mean(values)) * 1e3
    figures["trip_sigma_mv"] = float(np.std(values)) * 1e3
    spread = max(0.0, float(np.var(values)) - QUARTER_STEP**2 / 12)
    figures["trip_spread_mv"] = np.sqrt(spread) * 1e3

    # each threshold tap's three comparators
    worst = None
    for threshold in range(1, THRESHOLDS + 1):
        own = [shifts[index] for index in range(3 * (threshold - 1), 3 * threshold) if index in shifts]
        if own:
            mean = float(np.mean(own)) * 1e3
            figures[f"tap{threshold}_shift_mv"] = mean
            if worst is None or abs(mean) > abs(worst):
                worst = mean
    figures["tap_shift_worst_mv"] = worst
    return figures


def capture_margin(wave, schedule, vdd, start):
    """Least time between a decision settling and the rising clock edge that captures it.

    The comparator clock follows the pin edge by more than FIRING_DELAY at every corner (its
    earliest effect, the clear of a gated-off comparator, settles 0.47 ns after the pin edge
    at ff_hot), so a crossing less than that after an edge belongs to the previous firing and
    gives a negative margin.
    """
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    least = None
    for index in range(COMPARATORS):
        for time in crossings(wave, f"xadc.d{index}", vdd / 2):
            if time < start:
                continue
            fired = edge0 + np.floor((time - edge0 - FIRING_DELAY) / period) * period
            margin = fired + period - time
            least = margin if least is None else min(least, margin)
    return least


def analyse(wave, supply, schedule, vdd):
    figures = {}
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    first_sample_edge = edge0 + schedule["stimulus_edge"] * period
    last_strobe = edge0 + (schedule["stimulus_edge"] + RAMP_SAMPLES + CENTRE_SAMPLES - 1 + CODE_LATENCY + 0.5) * period

    # run length against the last code read
    figures["last_code_ns"] = last_strobe * 1e9
    figures["run_end_ns"] = schedule["run_end_s"] * 1e9
    if last_strobe > wave["time"][-1]:
        raise WaveError(f"the run ends at {wave['time'][-1] * 1e9:.1f} ns, before the last code at {last_strobe * 1e9:.1f} ns")

    # power-on reset
    releases = crossings(wave, "xadc.por_n", vdd / 2, rising=True)
    if releases:
        figures["por_release_ns"] = releases[0] * 1e9

    # calibration done before the first sample, and held
    done_times = crossings(wave, "cal_done", vdd / 2, rising=True)
    held = all(value_at(wave, "cal_done", time) > vdd / 2 for time in np.arange(first_sample_edge, last_strobe, period))
    figures["cal_done"] = int(bool(done_times) and done_times[0] < first_sample_edge and held)
    if done_times:
        figures["cal_done_ns"] = done_times[0] * 1e9

    # ramp and code centres
    ramp = codes(wave, schedule, vdd, 0, RAMP_SAMPLES)
    centres = codes(wave, schedule, vdd, RAMP_SAMPLES, CENTRE_SAMPLES)
    figures["ramp_codes"] = len(set(ramp))
    figures["ramp_reversals"] = sum(later < earlier for earlier, later in zip(ramp, ramp[1:]))
    figures["centre_hits"] = sum(code == expected for expected, code in enumerate(centres))

    # sweep: flip steps, trip spread and bus error at each group's hold edges
    flips, sweep = calibration(wave, vdd)
    figures.update(sweep)
    figures.update(trip_shifts(flips))

    # analog supply current before calibration and in the sweep
    sweep_start = sweep["sweep_g0_start_ns"] * 1e-9
    wait_start = schedule["supply_ramp_s"] + 10e-9
    figures["idd_wait_ua"] = -1e6 * mean_between(supply, "i(vvdda)", wait_start, sweep_start - period)
    figures["idd_sweep_ua"] = -1e6 * mean_between(supply, "i(vvdda)", sweep_start, sweep["sweep_g2_end_ns"] * 1e-9 + period)

    # decision settling against the capture edge
    margin = capture_margin(wave, schedule, vdd, sweep_start)
    if margin is not None:
        figures["capture_margin_ns"] = margin * 1e9

    figures["flip_steps"] = " ".join("-" if step is None else str(step) for step in flips)
    figures["ramp_sequence"] = " ".join(map(str, ramp))
    figures["centre_sequence"] = " ".join(map(str, centres))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of the adc bench")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("adc_codes: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        print(f"adc_codes: reading {folder}", file=sys.stderr)
        wave = read_wave(folder / "adc_wave.txt")
        supply = read_wave(folder / "adc_supply.txt", repeats=True)
        missing = [name for name in SUPPLIES if name not in supply]
        if missing:
            raise WaveError(f"adc_supply.txt has no {', '.join(missing)}")
        figures = analyse(wave, supply, read_schedule(folder / "run.log"), args.vdd)
    except WaveError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
