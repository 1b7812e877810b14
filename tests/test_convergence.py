"""Known-answer cases for the convergence comparison of two receiver runs."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convergence  # noqa: E402


def write(path, code, margins):
    with open(path, "w") as handle:
        handle.write("code %s\n" % code)
        for index, margin in enumerate(margins):
            handle.write("%.6f %.3f\n" % (1.7250 + 0.5 * index, margin))
    return str(path)


def run(*paths):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convergence.py")] + [str(p) for p in paths],
                          capture_output=True, text=True)


def test_largest_shift_and_its_sign(tmp_path):
    reference = [-40.0, 30.0, -12.0, 55.0]
    halved = [-41.0, 33.0, -18.5, 55.5]
    _, first = convergence.read_margins(write(tmp_path / "a", 24, reference))
    _, second = convergence.read_margins(write(tmp_path / "b", 24, halved))
    shift, where = convergence.compare(first, second)
    assert shift == pytest.approx(-6.5)
    assert where == pytest.approx(2.725)
    # the other order gives the same size with the sign turned
    shift, _ = convergence.compare(second, first)
    assert shift == pytest.approx(6.5)


def test_script_prints_codes(tmp_path):
    result = run(write(tmp_path / "a", 24, [1.0, 2.0]), write(tmp_path / "b", 23, [1.0, 4.0]))
    assert result.returncode == 0
    assert "code = 24, with the step halved 23" in result.stdout
    assert "largest margin shift = 2.00 mV" in result.stdout


def test_unequal_strobe_counts_fail(tmp_path):
    assert run(write(tmp_path / "a", 24, [1.0, 2.0]), write(tmp_path / "b", 24, [1.0])).returncode == 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    good = write(tmp_path / "a", 24, [1.0, 2.0])
    assert run(good, tmp_path / "absent").returncode == 1
    garbled = tmp_path / "g"
    garbled.write_text("code 24\n1.725 minus\n")
    assert run(good, garbled).returncode == 1
    headless = tmp_path / "h"
    headless.write_text("1.725 3.0\n")
    assert run(good, headless).returncode == 1
