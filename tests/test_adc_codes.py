"""Tests of the adc bench's figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_codes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
PERIOD = 5e-9
EDGE0 = 100e-9
SETTLE = 2
STIMULUS_EDGE = 720
STEP = 0.25e-9


def ideal_code(volts):
    return int(min(15, max(0, np.floor((volts - 0.6) / 25e-3))))


def stimulus():
    ramp = [0.60625 + 0.0125 * m for m in range(32)]
    centres = [0.6125 + 0.025 * k for k in range(16)]
    return ramp + centres


class Bench:
    """A synthetic run of the adc bench: an ideal converter with chosen trips and errors."""

    def __init__(self, codes=None, flips=None, bus_error=None, latency=3, decision=0.8e-9, late=None):
        self.codes = codes if codes is not None else [ideal_code(v) for v in stimulus()]
        self.flips = flips if flips is not None else [4 * (i // 3 + 1) + (i % 3) - 1 for i in range(57)]
        self.bus_error = bus_error or {}
        self.latency = latency
        self.decision = decision
        self.late = late or {}
        self.end = EDGE0 + (STIMULUS_EDGE + 52) * PERIOD
        self.time = np.arange(0, self.end + STEP / 2, STEP)

    def launches(self):
        start = EDGE0 + 20.5 * PERIOD
        return [start + group * 81 * SETTLE * PERIOD for group in range(4)]

    def step_wave(self, events, initial=0.0):
        """A level that jumps at the given (time, level) events."""
        values = np.full_like(self.time, initial)
        for when, level in sorted(events):
            values[self.time >= when] = level
        return values

    def write(self, folder):
        waves = {}
        code_events = {bit: [] for bit in range(4)}
        for sample, code in enumerate(self.codes):
            when = EDGE0 + (STIMULUS_EDGE + sample + self.latency) * PERIOD + 0.3e-9
            for bit in range(4):
                code_events[bit].append((when, VDD * ((code >> bit) & 1)))
        for bit in range(4):
            waves[f"v(code{bit})"] = self.step_wave(code_events[bit])
        waves["v(cal_done)"] = self.step_wave([(EDGE0 + 700 * PERIOD, VDD)])
        waves["v(vin)"] = np.full_like(self.time, 0.8)
        waves["v(xadc.cal)"] = np.zeros_like(self.time)

        # tile-0 select and the bus during the sweep
        select, bus = [], []
        for group, launch in enumerate(self.launches()):
            select += [(launch + 0.1e-9, VDD), (launch + SETTLE * PERIOD + 0.1e-9, 0.0)]
            for step in range(81):
                error = self.bus_error.get((group, step), 0.0)
                bus.append((launch + 0.2e-9 + step * SETTLE * PERIOD, 0.55 + step * 6.25e-3 + error))
        waves["v(xadc.s0)"] = self.step_wave(select)
        waves["v(xadc.xcore.bus)"] = self.step_wave(bus, 0.8)

        # each comparator rises once its group reaches its flip step
        for index in range(57):
            flip = self.flips[index]
            if flip is None:
                waves[f"v(xadc.d{index})"] = np.zeros_like(self.time)
                continue
            launch = self.launches()[index % 4]
            fire = launch + (SETTLE - 0.5) * PERIOD + flip * SETTLE * PERIOD
            waves[f"v(xadc.d{index})"] = self.step_wave([(fire + self.late.get(index, self.decision), VDD)])

        names = ["time", *waves]
        rows = np.column_stack([self.time, *waves.values()])
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / "adc_wave.txt").write_text("\n".join(lines) + "\n")
        (folder / "run.log").write_text(
            f"clock_period_s = {PERIOD}\nfirst_edge_s = {EDGE0}\nstimulus_edge = {STIMULUS_EDGE}\nrun_end_s = {self.end}\n")
        return folder


def figures(folder):
    return adc_codes.analyse(adc_codes.read_wave(folder / "adc_wave.txt"),
                             adc_codes.read_schedule(folder / "run.log"), VDD, SETTLE)


def test_ideal_converter(tmp_path):
    print("ideal converter")
    result = figures(Bench().write(tmp_path))
    assert result["cal_done"] == 1
    assert result["ramp_codes"] == 16
    assert result["ramp_reversals"] == 0
    assert result["centre_hits"] == 16
    assert result["invalid_comparators"] == 0
    assert result["mean_flip_step"] == pytest.approx(np.mean([4 * (i // 3 + 1) + (i % 3) - 1 for i in range(57)]))


def test_reversal_and_missing_code(tmp_path):
    print("one reversal, code 7 missing")
    codes = [ideal_code(v) for v in stimulus()]
    codes[14], codes[15] = 8, 6
    result = figures(Bench(codes=codes).write(tmp_path))
    assert result["ramp_reversals"] == 1
    assert result["ramp_codes"] == 16 - 1 + 0  # 7 is gone, 6 and 8 were there already
    assert result["centre_hits"] == 16


def test_latency_off_by_one(tmp_path):
    print("code one cycle late")
    result = figures(Bench(latency=4).write(tmp_path))
    assert result["centre_hits"] < 16


def test_trip_offsets_known(tmp_path):
    print("trips one step above nominal")
    flips = [4 * (i // 3 + 1) + 1 for i in range(57)]
    result = figures(Bench(flips=flips).write(tmp_path))
    assert result["trip_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["mean_flip_step"] == pytest.approx(np.mean(flips))


def test_invalid_comparators(tmp_path):
    print("one comparator at step 0, one never")
    flips = [4 * (i // 3 + 1) for i in range(57)]
    flips[5], flips[10] = 0, None
    result = figures(Bench(flips=flips).write(tmp_path))
    assert result["invalid_comparators"] == 2


@pytest.mark.parametrize("first,second", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_bus_error_worst_in_both_orders(tmp_path, first, second):
    print(f"bus errors {first} and {second}")
    result = figures(Bench(bus_error={(0, 3): first, (0, 40): -second, (2, 7): second}).write(tmp_path))
    assert result["bus_error_g0_mv"] == pytest.approx(max(first, second) * 1e3, rel=1e-3)
    assert result["bus_error_g2_mv"] == pytest.approx(second * 1e3, rel=1e-3)
    assert result["bus_error_g1_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("late", [{3: 3.0e-9, 9: 1.0e-9}, {3: 1.0e-9, 9: 3.0e-9}])
def test_capture_margin_takes_latest_decision(tmp_path, late):
    print(f"late decisions {late}")
    result = figures(Bench(late=late).write(tmp_path))
    assert result["capture_margin_ns"] == pytest.approx(5.0 - 3.0, abs=0.15)


def test_late_decision_gives_negative_margin(tmp_path):
    print("a decision settling after its capture edge")
    result = figures(Bench(late={20: 5.2e-9}).write(tmp_path))
    assert result["capture_margin_ns"] == pytest.approx(-0.2, abs=0.15)


def test_run_too_short_fails(tmp_path):
    print("run ends before the last code")
    folder = Bench().write(tmp_path)
    lines = (folder / "adc_wave.txt").read_text().split("\n")
    (folder / "adc_wave.txt").write_text("\n".join(lines[: len(lines) - 200]) + "\n")
    with pytest.raises(adc_codes.WaveError):
        figures(folder)


def test_garbled_and_missing_inputs(tmp_path):
    print("garbled and missing inputs")
    (tmp_path / "run.log").write_text((CASES / "adc_schedule.log").read_text())
    (tmp_path / "adc_wave.txt").write_text((CASES / "adc_wave_garbled.txt").read_text())
    assert adc_codes.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    (tmp_path / "adc_wave.txt").unlink()
    assert adc_codes.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert adc_codes.main(["--dir", str(tmp_path / "absent"), "--vdd", "1.2"]) == 1


def test_schedule_missing_figure(tmp_path):
    print("log without the schedule")
    Bench().write(tmp_path)
    (tmp_path / "run.log").write_text("clock_period_s = 5e-9\n")
    assert adc_codes.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1
