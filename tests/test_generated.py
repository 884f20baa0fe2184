"""The committed generated files are what their generators write."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_spice_matches_generator():
    made = subprocess.run([sys.executable, 'scripts/logic_spice.py'], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout
    assert made == (ROOT / 'spice' / 'logic.spice').read_text()


def test_dac_bench_matches_generator():
    made = subprocess.run([sys.executable, 'scripts/dac_bench.py'], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout
    assert made == (ROOT / 'benches' / 'dac.sp').read_text()
