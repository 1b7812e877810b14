"""The model bench's reader of the trim code that its small-signal deck chose."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_log(path, lines):
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "".join(line + "\n" for line in lines))
    return path


def test_known_code_and_resonance(tmp_path):
    code, frequency = blocks.trim_code(write_log(tmp_path / "run.log", ["trim_code = 58", "trim_mhz = 914.619"]))
    assert code == 58
    assert frequency == pytest.approx(914.619e6)


def test_order_of_the_lines_does_not_matter(tmp_path):
    code, frequency = blocks.trim_code(write_log(tmp_path / "run.log", ["trim_mhz = 915.2", "trim_code = 109"]))
    assert (code, frequency) == (109, pytest.approx(915.2e6))


@pytest.mark.parametrize("lines", [["trim_code = 58"], ["trim_mhz = 914.6"], []])
def test_missing_figure_fails(tmp_path, lines):
    with pytest.raises(MeasureError, match="does not print"):
        blocks.trim_code(write_log(tmp_path / "run.log", lines))


@pytest.mark.parametrize("code", ["128", "-1", "57.5"])
def test_code_out_of_range_fails(tmp_path, code):
    with pytest.raises(MeasureError, match="trim code"):
        blocks.trim_code(write_log(tmp_path / "run.log", ["trim_code = " + code, "trim_mhz = 914.6"]))


def test_printed_twice_fails(tmp_path):
    with pytest.raises(MeasureError, match="twice"):
        blocks.trim_code(write_log(tmp_path / "run.log", ["trim_code = 58", "trim_code = 59", "trim_mhz = 914.6"]))


def test_garbled_fails():
    with pytest.raises(MeasureError, match="as 5B"):
        blocks.trim_code(os.path.join(CASES, "model_trim_garbled.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.trim_code(tmp_path / "absent.log")
