"""Known-answer cases for the range bench's critical-code measurement."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "range_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import range_post  # noqa: E402

INDUCTANCE = 12e-9


def write_sweep(path, critical, resonance_hz=900e6, slope=1e-4, codes=range(64), rising=False):
    """Write an appended wrdata sweep: a parallel RLC per code with G = slope * (critical - code)."""
    capacitance = 1 / ((2 * math.pi * resonance_hz) ** 2 * INDUCTANCE)
    with open(path, "w") as handle:
        for code in codes:
            handle.write(" frequency         codes             g                 b\n")
            sign = -1 if rising else 1
            conductance = sign * slope * (critical - code)
            for step in range(36):
                frequency = 750e6 + 10e6 * step
                omega = 2 * math.pi * frequency
                susceptance = omega * capacitance - 1 / (omega * INDUCTANCE)
                handle.write(" %.10e  %.10e  %.10e  %.10e\n" % (frequency, code, conductance, susceptance))
    return path


def test_known_crossing_low(tmp_path):
    figures = range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=10.25))
    assert figures["critical_code"] == pytest.approx(10.25, abs=1e-6)
    assert figures["inside_codes"] == pytest.approx(10.25, abs=1e-6)
    assert figures["resonance_mhz"] == pytest.approx(900.0, abs=0.5)


def test_known_crossing_high_counts_from_the_top(tmp_path):
    figures = range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=55.5))
    assert figures["critical_code"] == pytest.approx(55.5, abs=1e-6)
    assert figures["inside_codes"] == pytest.approx(7.5, abs=1e-6)


def test_conductance_read_at_resonance_not_band_edge(tmp_path):
    figures = range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=20.0, resonance_hz=1.02e9))
    assert figures["resonance_mhz"] == pytest.approx(1020.0, abs=0.5)
    assert figures["conductance_code0_ms"] == pytest.approx(2.0, abs=1e-6)


def test_rising_conductance_has_no_critical_code(tmp_path):
    with pytest.raises(range_post.RangeError, match="does not cross"):
        range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=10.0, rising=True))


def test_crossing_beyond_the_range_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="does not cross"):
        range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=70.0))


def test_no_resonance_in_sweep_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="no resonance"):
        range_post.measure(write_sweep(tmp_path / "sweep.txt", critical=10.0, resonance_hz=1.5e9))


def test_missing_file_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="no file"):
        range_post.measure(tmp_path / "absent.txt")


def test_missing_codes_fail():
    with pytest.raises(range_post.RangeError, match="lacks codes"):
        range_post.measure(os.path.join(CASES, "range_truncated", range_post.FILE))


def test_garbled_line_fails():
    with pytest.raises(range_post.RangeError):
        range_post.measure(os.path.join(CASES, "range_garbled", range_post.FILE))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path / range_post.FILE, critical=12.5)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "critical_code = 12.5\n" in result.stdout
    assert "inside_codes = 12.5\n" in result.stdout


@pytest.mark.parametrize("case", ["range_garbled", "range_truncated"])
def test_script_fails_without_figures(case):
    result = run_script(os.path.join(CASES, case))
    assert result.returncode != 0
    assert "inside_codes" not in result.stdout
