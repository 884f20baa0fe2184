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
RAMP = 100e-9
STIMULUS_EDGE = 350
FIRST_FIRING = 60
STEP = 0.25e-9
GROUP_CYCLES = 4 + adc_codes.STEPS


def ideal_code(volts):
    return int(min(15, max(0, np.floor((volts - 0.6) / 25e-3))))


def stimulus():
    ramp = [0.60625 + 0.0125 * m for m in range(32)]
    centres = [0.6125 + 0.025 * k for k in range(16)]
    return ramp + centres


def nominal_flips():
    return [adc_codes.tap_step(i) + (i % 3) - 1 for i in range(45)]


class Bench:
    """A synthetic run of the adc bench: an ideal converter with chosen trips and errors."""

    def __init__(self, codes=None, flips=None, bus_error=None, latency=3, decision=0.8e-9, late=None,
                 firings=adc_codes.STEPS, idd_wait=5e-6, idd_sweep=150e-6):
        self.codes = codes if codes is not None else [ideal_code(v) for v in stimulus()]
        self.flips = flips if flips is not None else nominal_flips()
        self.bus_error = bus_error or {}
        self.latency = latency
        self.decision = decision
        self.late = late or {}
        self.firings = firings
        self.idd_wait = idd_wait
        self.idd_sweep = idd_sweep
        self.end = EDGE0 + (STIMULUS_EDGE + 52) * PERIOD
        self.time = np.arange(0, self.end + STEP / 2, STEP)

    def edge(self, number):
        return EDGE0 + number * PERIOD

    def first_firing(self, group):
        return FIRST_FIRING + GROUP_CYCLES * group

    def step_wave(self, events, initial=0.0):
        """A level that jumps at the given (time, level) events."""
        values = np.full_like(self.time, initial)
        for when, level in sorted(events):
            values[self.time >= when] = level
        return values

    def write(self, folder):
        waves = {}
        phase = np.mod(self.time - EDGE0, PERIOD)
        waves["v(clk)"] = np.where((self.time >= EDGE0 - PERIOD / 2) & (phase < PERIOD / 2), VDD, 0.0)
        waves["v(xadc.por_n)"] = self.step_wave([(270e-9, VDD)])

        code_events = {bit: [] for bit in range(4)}
        for sample, code in enumerate(self.codes):
            when = self.edge(STIMULUS_EDGE + sample + self.latency) + 0.3e-9
            for bit in range(4):
                code_events[bit].append((when, VDD * ((code >> bit) & 1)))
        for bit in range(4):
            waves[f"v(code{bit})"] = self.step_wave(code_events[bit])
        waves["v(cal_done)"] = self.step_wave([(self.edge(340) + 0.2e-9, VDD)])

        # enables of the first comparator of each group, high over its firings
        for group in range(3):
            first = self.first_firing(group)
            waves[f"v(xadc.en{group})"] = self.step_wave(
                [(self.edge(first) - PERIOD / 2 + 0.15e-9, VDD), (self.edge(first + self.firings) - PERIOD / 2 + 0.15e-9, 0.0)])

        # the bus on each step's tap at its hold edge, taps at their ideal levels
        bus = []
        for group in range(3):
            for step in range(adc_codes.FIRST_STEP, adc_codes.LAST_STEP + 1):
                error = self.bus_error.get((group, step), 0.0)
                fire = self.edge(self.first_firing(group) + step - adc_codes.FIRST_STEP)
                bus.append((fire - 1e-9, 0.55 + step * 6.25e-3 + error))
        waves["v(xadc.xcore.bus)"] = self.step_wave(bus, 0.8)
        for step in range(81):
            waves[f"v({adc_codes.tap_name(step)})"] = np.full_like(self.time, 0.55 + step * 6.25e-3)

        # each comparator rises once its group reaches its flip step
        for index in range(45):
            flip = self.flips[index]
            if flip is None:
                waves[f"v(xadc.d{index})"] = np.zeros_like(self.time)
                continue
            fire = self.edge(self.first_firing(index % 3) + flip - adc_codes.FIRST_STEP)
            waves[f"v(xadc.d{index})"] = self.step_wave([(fire + self.late.get(index, self.decision), VDD)])

        names = ["time", *waves]
        rows = np.column_stack([self.time, *waves.values()])
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / "adc_wave.txt").write_text("\n".join(lines) + "\n")

        # analog supply current: the wait level up to the first firing, the sweep level after it
        times = np.arange(0, self.end, 1e-9)
        sweep = self.edge(FIRST_FIRING) - 0.5e-9
        idd = np.where(times < sweep, -self.idd_wait, -self.idd_sweep)
        supply = np.column_stack([times, idd, np.full_like(times, -1e-4), np.full_like(times, -2e-4), np.full_like(times, 2e-4)])
        (folder / "adc_supply.txt").write_text(
            "time i(vvdda) i(vvddclk) i(vvrefp) i(vvrefn)\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in supply) + "\n")

        (folder / "run.log").write_text(
            f"clock_period_s = {PERIOD}\nfirst_edge_s = {EDGE0}\nstimulus_edge = {STIMULUS_EDGE}\n"
            f"run_end_s = {self.end}\nsupply_ramp_s = {RAMP}\n")
        return folder


def figures(folder):
    return adc_codes.analyse(adc_codes.read_wave(folder / "adc_wave.txt"),
                             adc_codes.read_wave(folder / "adc_supply.txt", repeats=True),
                             adc_codes.read_schedule(folder / "run.log"), VDD)


def test_ideal_converter(tmp_path):
    print("ideal converter")
    result = figures(Bench().write(tmp_path))
    assert result["cal_done"] == 1
    assert result["ramp_codes"] == 16
    assert result["ramp_reversals"] == 0
    assert result["centre_hits"] == 16
    assert result["invalid_comparators"] == 0
    assert result["mean_flip_step"] == pytest.approx(np.mean(nominal_flips()))
    assert result["sweep_g1_start_ns"] == pytest.approx((EDGE0 + (FIRST_FIRING + GROUP_CYCLES) * PERIOD) * 1e9, abs=STEP * 1e9)
    assert result["por_release_ns"] == pytest.approx(270, abs=0.3)


def test_reversal_and_missing_code(tmp_path):
    print("one reversal, code 7 missing")
    codes = [ideal_code(v) for v in stimulus()]
    codes[14], codes[15] = 8, 6
    result = figures(Bench(codes=codes).write(tmp_path))
    assert result["ramp_reversals"] == 1
    assert result["ramp_codes"] == 15
    assert result["centre_hits"] == 16


def test_latency_off_by_one(tmp_path):
    print("code one cycle late")
    result = figures(Bench(latency=4).write(tmp_path))
    assert result["centre_hits"] < 16


def test_trip_offsets_known(tmp_path):
    print("trips one step above nominal")
    flips = [adc_codes.tap_step(i) + 1 for i in range(45)]
    result = figures(Bench(flips=flips).write(tmp_path))
    assert result["trip_sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["trip_spread_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["trip_mean_mv"] == pytest.approx(3.125, abs=1e-6)
    assert result["tap_shift_worst_mv"] == pytest.approx(3.125, abs=1e-6)
    assert result["mean_flip_step"] == pytest.approx(np.mean(flips))


def test_trip_sigma_known(tmp_path):
    print("trips two steps above and below nominal in turn")
    flips = [adc_codes.tap_step(i) + (2 if i % 2 else -2) for i in range(45)]
    result = figures(Bench(flips=flips).write(tmp_path))
    offsets = [(flip - 0.5 - adc_codes.tap_step(i)) * 6.25 for i, flip in enumerate(flips)]
    assert result["trip_sigma_mv"] == pytest.approx(np.std(offsets), rel=1e-6)
    assert result["trip_spread_mv"] == pytest.approx(np.sqrt(np.var(offsets) - 6.25**2 / 12), rel=1e-6)


@pytest.mark.parametrize("low,high", [(-3, 2), (4, -1)])
def test_tap_shifts_worst_in_both_orders(tmp_path, low, high):
    print(f"tap 2 moved {low} steps, tap 14 moved {high} steps")
    flips = [adc_codes.tap_step(i) for i in range(45)]
    for index in (3, 4, 5):
        flips[index] += low
    for index in (39, 40, 41):
        flips[index] += high
    result = figures(Bench(flips=flips).write(tmp_path))
    assert result["tap2_shift_mv"] == pytest.approx((low - 0.5) * 6.25, abs=1e-6)
    assert result["tap14_shift_mv"] == pytest.approx((high - 0.5) * 6.25, abs=1e-6)
    assert result["tap1_shift_mv"] == pytest.approx(-3.125, abs=1e-6)
    worst = max(low - 0.5, high - 0.5, key=abs)
    assert result["tap_shift_worst_mv"] == pytest.approx(worst * 6.25, abs=1e-6)


def test_invalid_comparators(tmp_path):
    print("one comparator at the first step, one never")
    flips = nominal_flips()
    flips[5], flips[10] = adc_codes.FIRST_STEP, None
    result = figures(Bench(flips=flips).write(tmp_path))
    assert result["invalid_comparators"] == 2
    assert result["flip_steps"].split()[5] == str(adc_codes.FIRST_STEP)
    assert result["flip_steps"].split()[10] == "-"


@pytest.mark.parametrize("first,second", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_bus_error_worst_in_both_orders(tmp_path, first, second):
    print(f"bus errors {first} and {second}")
    result = figures(Bench(bus_error={(0, 9): first, (0, 40): -second, (2, 7): second}).write(tmp_path))
    assert result["bus_error_g0_mv"] == pytest.approx(max(first, second) * 1e3, rel=1e-3)
    assert result["bus_error_g2_mv"] == pytest.approx(second * 1e3, rel=1e-3)
    assert result["bus_error_g1_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["bus_error_mv"] == pytest.approx(max(first, second) * 1e3, rel=1e-3)


def test_group_with_a_missing_firing_fails(tmp_path):
    print("a group enabled for one firing fewer than the sweep")
    folder = Bench(firings=adc_codes.STEPS - 1).write(tmp_path)
    with pytest.raises(adc_codes.WaveError):
        figures(folder)


@pytest.mark.parametrize("late", [{3: 3.0e-9, 9: 1.0e-9}, {3: 1.0e-9, 9: 3.0e-9}])
def test_capture_margin_takes_latest_decision(tmp_path, late):
    print(f"late decisions {late}")
    result = figures(Bench(late=late).write(tmp_path))
    assert result["capture_margin_ns"] == pytest.approx(5.0 - 3.0, abs=0.15)


def test_fast_decision_belongs_to_its_own_edge(tmp_path):
    print("decisions settling 0.45 ns after the clock pin, as gated-off clears do at ff_hot")
    result = figures(Bench(decision=0.45e-9).write(tmp_path))
    assert result["capture_margin_ns"] == pytest.approx(5.0 - 0.45, abs=0.15)


def test_late_decision_gives_negative_margin(tmp_path):
    print("a decision settling after its capture edge")
    result = figures(Bench(late={20: 5.2e-9}).write(tmp_path))
    assert result["capture_margin_ns"] == pytest.approx(-0.2, abs=0.15)


@pytest.mark.parametrize("wait,sweep", [(5e-6, 150e-6), (150e-6, 5e-6)])
def test_supply_currents(tmp_path, wait, sweep):
    print(f"supply {wait} A waiting, {sweep} A sweeping")
    result = figures(Bench(idd_wait=wait, idd_sweep=sweep).write(tmp_path))
    assert result["idd_wait_ua"] == pytest.approx(wait * 1e6, rel=0.02)
    assert result["idd_sweep_ua"] == pytest.approx(sweep * 1e6, rel=0.02)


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


def test_missing_supply_file_or_column(tmp_path):
    print("supply currents missing")
    folder = Bench().write(tmp_path)
    supply = (folder / "adc_supply.txt").read_text()
    (folder / "adc_supply.txt").write_text(supply.replace("i(vvdda)", "i(vother)", 1))
    assert adc_codes.main(["--dir", str(folder), "--vdd", "1.2"]) == 1
    (folder / "adc_supply.txt").unlink()
    assert adc_codes.main(["--dir", str(folder), "--vdd", "1.2"]) == 1


def test_supply_time_point_written_twice(tmp_path):
    print("supply file with a repeated and with a falling time point")
    folder = Bench().write(tmp_path)
    lines = (folder / "adc_supply.txt").read_text().split("\n")
    lines.insert(500, lines[500])
    (folder / "adc_supply.txt").write_text("\n".join(lines))
    assert adc_codes.main(["--dir", str(folder), "--vdd", "1.2"]) == 0
    lines[800], lines[801] = lines[801], lines[800]
    (folder / "adc_supply.txt").write_text("\n".join(lines))
    assert adc_codes.main(["--dir", str(folder), "--vdd", "1.2"]) == 1


def test_schedule_missing_figure(tmp_path):
    print("log without the schedule")
    Bench().write(tmp_path)
    (tmp_path / "run.log").write_text("clock_period_s = 5e-9\n")
    assert adc_codes.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1


def test_no_supply_given():
    print("no supply voltage")
    assert adc_codes.main(["--dir", ".", "--vdd", "nan"]) == 2
