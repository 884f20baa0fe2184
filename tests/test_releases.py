"""Power-on reset release counter"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / 'scripts' / 'releases.py'
CASES = ROOT / 'tests' / 'cases'


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(' = ')
        figures[name] = float(value)
    return result.returncode, figures


def test_one_release_with_ripple():
    code, figures = run(CASES / 'releases_one.txt')
    assert code == 0
    assert figures['releases'] == 1
    assert figures['release_vdd'] == pytest.approx(0.9, abs=0.02)
    assert figures['release_ns'] == pytest.approx(75, abs=2)


def test_second_release_is_counted():
    code, figures = run(CASES / 'releases_two.txt')
    assert code == 0
    assert figures['releases'] == 2
    assert figures['release_vdd'] == pytest.approx(0.72, abs=0.02)
    assert figures['release_ns'] == pytest.approx(60, abs=2)


def test_output_that_follows_the_supply_is_an_early_release():
    code, figures = run(CASES / 'releases_early.txt')
    assert code == 0
    assert figures['releases'] == 2
    assert figures['release_vdd'] == pytest.approx(0.26, abs=0.02)
    assert figures['release_ns'] == pytest.approx(22, abs=2)


def test_asserted_throughout_is_no_release():
    code, figures = run(CASES / 'releases_none.txt')
    assert code == 0
    assert figures == {'releases': 0}


@pytest.mark.parametrize('name', ['releases_garbled.txt', 'releases_missing.txt'])
def test_bad_input_fails(name):
    code, figures = run(CASES / name)
    assert code != 0
    assert figures == {}
