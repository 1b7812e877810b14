"""The total-noise table, from run logs with known figures."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import total_noise  # noqa: E402
from runs import RunError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from list_table import rows  # noqa: E402

FIGURES = {
    "tt": "bit_errors = 1\ncode = 25\ncalibration_us = 7.53813\n",
    "ss_cold": "bit_errors = 0\ncode = 39\ncalibration_us = 7.53812\n",
    "ss_hot": "note: calibration_us not given: CALERR is high\nbit_errors = 8\ncode = 12\n",
    "ff_cold": "bit_errors = 3\ncode = 16\ncalibration_us = 7.53811\n",
}


def write_runs(folder, figures=FIGURES):
    for corner, text in figures.items():
        run = os.path.join(folder, corner + "_excess_db_15")
        os.makedirs(run, exist_ok=True)
        with open(os.path.join(run, "post.log"), "w") as handle:
            handle.write("note: sent 101011101, received 101011101\n" + text)



def test_each_corner_gets_its_own_figures(tmp_path):
    write_runs(str(tmp_path))
    table = rows(total_noise.table(str(tmp_path)))
    assert table[0] == ["corner", "calibrated code", "calibration, us", "bit errors of 8"]
    assert table[1] == ["tt", "25", "7.54", "1"]
    assert table[2] == ["ss_cold", "39", "7.54", "0"]
    assert table[3] == ["ss_hot", "12", "not given (CALERR or code out of range)", "8"]
    assert table[4] == ["ff_cold", "16", "7.54", "3"]


def test_corner_order_follows_the_list(tmp_path):
    write_runs(str(tmp_path))
    table = rows(total_noise.table(str(tmp_path), ["ff_cold", "tt"]))
    assert [cells[0] for cells in table[1:]] == ["ff_cold", "tt"]
    assert [cells[3] for cells in table[1:]] == ["3", "1"]


def test_missing_corner_fails(tmp_path):
    write_runs(str(tmp_path), {corner: text for corner, text in FIGURES.items() if corner != "ss_hot"})
    with pytest.raises(RunError, match="0 total-noise runs at ss_hot"):
        total_noise.table(str(tmp_path))


def test_two_runs_at_one_corner_fail(tmp_path):
    write_runs(str(tmp_path))
    os.makedirs(os.path.join(str(tmp_path), "tt_excess_db_20"))
    with pytest.raises(RunError, match="2 total-noise runs at tt"):
        total_noise.table(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    write_runs(str(tmp_path), dict(FIGURES, ff_cold="bit_errors = three\ncode = 16\n"))
    with pytest.raises(RunError, match="no bit_errors"):
        total_noise.table(str(tmp_path))


def test_impossible_count_fails(tmp_path):
    write_runs(str(tmp_path), dict(FIGURES, tt="bit_errors = 12\ncode = 25\n"))
    with pytest.raises(RunError, match="12 bit errors"):
        total_noise.table(str(tmp_path))


def test_failed_table_writes_nothing(tmp_path):
    output = tmp_path / "out.rst"
    assert total_noise.main(["--runs", str(tmp_path / "none"), "--output", str(output)]) == 1
    assert not output.exists()
