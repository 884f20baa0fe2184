#!/usr/bin/env python3
"""Whole-ADC figures from the adc bench's waveforms"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

COMPARATORS = 57
GROUPS = 4
STEPS = 81
QUARTER_STEP = 6.25e-3
VREFN = 0.55
LSB = 25e-3
RAMP_SAMPLES = 32
CENTRE_SAMPLES = 16
CODE_LATENCY = 3
FIRING_DELAY = 0.5e-9
SCHEDULE = ("clock_period_s", "first_edge_s", "stimulus_edge", "run_end_s")


class WaveError(Exception):
    pass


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


def read_wave(path):
    """Read a wrdata file written with one scale and vector names."""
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
    if np.any(np.diff(rows[:, 0]) <= 0):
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


def rising_edges(wave, name, threshold):
    """Times at which a signal rises through the threshold, interpolated."""
    times, values = wave["time"], signal(wave, name)
    above = values > threshold
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def crossings(wave, name, threshold):
    times, values = wave["time"], signal(wave, name)
    above = values > threshold
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (threshold - values[index]) / (values[index + 1] - values[index])
        found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def codes(wave, schedule, vdd, first_sample, count):
    """Codes of consecutive samples, each strobed mid-cycle once its latency has passed."""
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    result = []
    for sample in range(first_sample, first_sample + count):
        edge = schedule["stimulus_edge"] + sample
        strobe = edge0 + (edge + CODE_LATENCY + 0.5) * period
        result.append(sum(int(value_at(wave, f"code{bit}", strobe) > vdd / 2) << bit for bit in range(4)))
    return result


def calibration(wave, schedule, vdd, settle):
    """Flip steps and bus errors of the sweep, aligned on the rising edges of the tile-0 select."""
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    starts = rising_edges(wave, "xadc.s0", vdd / 2)
    if len(starts) < GROUPS:
        raise WaveError(f"the sweep selected step 0 only {len(starts)} times, not once for each of {GROUPS} groups")

    # snap each group start onto the falling edge that launched it
    launches = [edge0 + (round((start - edge0 - period / 2) / period) + 0.5) * period for start in starts[:GROUPS]]

    flips, bus_errors = [None] * COMPARATORS, []
    for group, launch in enumerate(launches):
        worst = 0.0
        for step in range(STEPS):
            fire = launch + (settle - 0.5) * period + step * settle * period
            ideal = VREFN + step * QUARTER_STEP
            worst = max(worst, abs(value_at(wave, "xadc.xcore.bus", fire) - ideal))
            for index in range(group, COMPARATORS, GROUPS):
                if flips[index] is None and value_at(wave, f"xadc.d{index}", fire + period - 0.25e-9) > vdd / 2:
                    flips[index] = step
        bus_errors.append(worst * 1e3)
    return flips, bus_errors


def capture_margin(wave, schedule, vdd, start):
    """Least time between a decision settling and the rising clock edge that captures it.

    No comparator can fire before its clock, which follows the pin edge by more than
    FIRING_DELAY, so a crossing less than that after an edge belongs to the previous firing
    and gives a negative margin.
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


def analyse(wave, schedule, vdd, settle=2):
    figures = {}
    period, edge0 = schedule["clock_period_s"], schedule["first_edge_s"]
    first_sample_edge = edge0 + schedule["stimulus_edge"] * period
    last_strobe = edge0 + (schedule["stimulus_edge"] + RAMP_SAMPLES + CENTRE_SAMPLES - 1 + CODE_LATENCY + 0.5) * period

    # run length against the last code read
    figures["last_code_ns"] = last_strobe * 1e9
    figures["run_end_ns"] = schedule["run_end_s"] * 1e9
    if last_strobe > wave["time"][-1]:
        raise WaveError(f"the run ends at {wave['time'][-1] * 1e9:.1f} ns, before the last code at {last_strobe * 1e9:.1f} ns")

    # calibration done before the first sample, and held
    done_times = rising_edges(wave, "cal_done", vdd / 2)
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
    flips, bus_errors = calibration(wave, schedule, vdd, settle)
    valid = [(index, step) for index, step in enumerate(flips) if step not in (None, 0)]
    figures["invalid_comparators"] = COMPARATORS - len(valid)
    if valid:
        offsets = [VREFN + (step - 0.5) * QUARTER_STEP - (VREFN + (index // 3 + 1) * LSB) for index, step in valid]
        figures["mean_flip_step"] = float(np.mean([step for _, step in valid]))
        figures["trip_sigma_mv"] = float(np.std(offsets)) * 1e3
    for group, error in enumerate(bus_errors):
        figures[f"bus_error_g{group}_mv"] = error

    # decision settling against the capture edge
    margin = capture_margin(wave, schedule, vdd, edge0)
    if margin is not None:
        figures["capture_margin_ns"] = margin * 1e9

    figures["ramp_sequence"] = " ".join(map(str, ramp))
    figures["centre_sequence"] = " ".join(map(str, centres))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder of the adc bench")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--settle", type=int, default=2, help="cycles per sweep step")
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("adc_codes: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    try:
        print(f"adc_codes: reading {folder}", file=sys.stderr)
        figures = analyse(read_wave(folder / "adc_wave.txt"), read_schedule(folder / "run.log"), args.vdd, args.settle)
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
