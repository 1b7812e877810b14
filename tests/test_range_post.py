"""Known-answer cases for the range bench's critical-code and trim measurements."""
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
    write_trim(tmp_path / range_post.TRIM_FILE, ramp())
    write_bank(tmp_path / range_post.BANK_FILE, 1e-4, 4e-3)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "critical_code = 12.5\n" in result.stdout
    assert "inside_codes = 12.5\n" in result.stdout
    assert "trim_code = 68\n" in result.stdout
    assert "trim_q = 40\n" in result.stdout


@pytest.mark.parametrize("case", ["range_garbled", "range_truncated"])
def test_script_fails_without_figures(case):
    result = run_script(os.path.join(CASES, case))
    assert result.returncode != 0
    assert "inside_codes" not in result.stdout


def write_trim(path, frequencies_mhz, span=20e6):
    """Appended wrdata sweep of a lossy parallel RLC per trim code, resonating at the given frequency."""
    with open(path, "w") as handle:
        for code, resonance_mhz in enumerate(frequencies_mhz):
            capacitance = 1 / ((2 * math.pi * resonance_mhz * 1e6) ** 2 * INDUCTANCE)
            handle.write(" frequency         codes             g                 b\n")
            for step in range(21):
                frequency = resonance_mhz * 1e6 - span / 2 + span * step / 20
                omega = 2 * math.pi * frequency
                susceptance = omega * capacitance - 1 / (omega * INDUCTANCE)
                handle.write(" %.10e  %.10e  %.10e  %.10e\n" % (frequency, code, 1e-3, susceptance))
    return path


def ramp(jumps=None):
    """990 MHz at code 0 falling 1.1 MHz a code, with extra falls {code: MHz} after the given codes."""
    frequencies, frequency = [], 990.0
    for code in range(range_post.TRIM_CODES):
        frequencies.append(frequency)
        frequency -= 1.1 + (jumps or {}).get(code, 0.0)
    return frequencies


def test_trim_known_ramp(tmp_path):
    figures = range_post.measure_trim(write_trim(tmp_path / "trim.txt", ramp()))
    assert figures["trim_high_mhz"] == pytest.approx(990.0, abs=0.01)
    assert figures["trim_low_mhz"] == pytest.approx(990.0 - 127 * 1.1, abs=0.01)
    assert figures["trim_step_mhz"] == pytest.approx(1.1, abs=0.01)
    assert figures["trim_min_step_mhz"] == pytest.approx(1.1, abs=0.01)
    assert figures["trim_code"] == 68
    assert figures["trim_mhz"] == pytest.approx(990.0 - 68 * 1.1, abs=0.01)


@pytest.mark.parametrize("jumps", [{60: 0.3, 66: 0.2}, {60: 0.2, 66: 0.3}])
def test_trim_step_is_the_largest_in_band_in_either_order(tmp_path, jumps):
    figures = range_post.measure_trim(write_trim(tmp_path / "trim.txt", ramp(jumps)))
    assert figures["trim_step_mhz"] == pytest.approx(1.4, abs=0.01)


def test_trim_step_leaves_out_steps_outside_the_band(tmp_path):
    figures = range_post.measure_trim(write_trim(tmp_path / "trim.txt", ramp({2: 0.9, 120: 0.9})))
    assert figures["trim_step_mhz"] == pytest.approx(1.1, abs=0.01)


def test_trim_reversal_gives_a_negative_smallest_step(tmp_path):
    figures = range_post.measure_trim(write_trim(tmp_path / "trim.txt", ramp({40: -2.6})))
    assert figures["trim_min_step_mhz"] == pytest.approx(-1.5, abs=0.01)
    assert figures["trim_step_mhz"] == pytest.approx(1.1, abs=0.01)


def test_trim_out_of_band_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="no trim code"):
        range_post.measure_trim(write_trim(tmp_path / "trim.txt", [1100.0 - 0.5 * code for code in range(128)]))


def test_trim_truncated_fails():
    with pytest.raises(range_post.RangeError, match="lacks codes"):
        range_post.measure_trim(os.path.join(CASES, "range_trim_truncated", range_post.TRIM_FILE))


def test_trim_garbled_fails():
    with pytest.raises(range_post.RangeError, match="not numeric"):
        range_post.measure_trim(os.path.join(CASES, "range_trim_garbled", range_post.TRIM_FILE))


def write_bank(path, conductance, susceptance, rows=1):
    with open(path, "w") as handle:
        handle.write(" frequency         bank_g            bank_b\n")
        for _ in range(rows):
            handle.write(" 9.1500000000e+08  %.10e  %.10e\n" % (conductance, susceptance))
    return path


def test_bank_q_known(tmp_path):
    figures = range_post.measure_bank(write_bank(tmp_path / "bank.txt", 1e-4, 4e-3))
    assert figures["trim_q"] == pytest.approx(40.0, rel=1e-6)


@pytest.mark.parametrize("conductance, susceptance", [(-1e-4, 4e-3), (1e-4, -4e-3)])
def test_bank_without_lossy_capacitance_fails(tmp_path, conductance, susceptance):
    with pytest.raises(range_post.RangeError, match="not a lossy capacitance"):
        range_post.measure_bank(write_bank(tmp_path / "bank.txt", conductance, susceptance))


def test_bank_with_two_rows_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="2 rows"):
        range_post.measure_bank(write_bank(tmp_path / "bank.txt", 1e-4, 4e-3, rows=2))


def test_bank_missing_fails(tmp_path):
    with pytest.raises(range_post.RangeError, match="no file"):
        range_post.measure_bank(tmp_path / "absent.txt")


def test_script_fails_without_the_trim_sweep(tmp_path):
    write_sweep(tmp_path / range_post.FILE, critical=12.5)
    write_bank(tmp_path / range_post.BANK_FILE, 1e-4, 4e-3)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "trim_q" not in result.stdout


def test_bisected_sample_prints_no_trim_sweep_figures(tmp_path):
    write_sweep(tmp_path / range_post.FILE, critical=12.5)
    write_bank(tmp_path / range_post.BANK_FILE, 1e-4, 4e-3)
    (tmp_path / range_post.BISECTION_FILE).write_text("bisection\n")
    figures = range_post.measure_all(str(tmp_path / range_post.FILE))
    assert figures["critical_code"] == pytest.approx(12.5, abs=1e-6)
    assert figures["trim_q"] == pytest.approx(40.0, rel=1e-6)
    assert "trim_step_mhz" not in figures


def test_sweep_and_bisection_note_together_fail(tmp_path):
    write_sweep(tmp_path / range_post.FILE, critical=12.5)
    write_trim(tmp_path / range_post.TRIM_FILE, ramp())
    write_bank(tmp_path / range_post.BANK_FILE, 1e-4, 4e-3)
    (tmp_path / range_post.BISECTION_FILE).write_text("bisection\n")
    with pytest.raises(range_post.RangeError, match="both"):
        range_post.measure_all(str(tmp_path / range_post.FILE))
