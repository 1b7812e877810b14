"""Known-answer cases for the baseband bench's measurement."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "baseband")
SCRIPT = os.path.join(ROOT, "benches", "baseband_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import baseband_post  # noqa: E402
from post_case import rewrite as edit, run_post  # noqa: E402


def run(folder):
    return run_post(SCRIPT, folder)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def rewrite(folder, name, old, new):
    edit(folder / name, old, new)


def test_known_answers():
    code, figures = run(CASE)
    assert code == 0
    assert figures["threshold_ns"] == pytest.approx(70.0, abs=0.01)
    assert figures["int_mv_per_ns"] == pytest.approx(2.0, rel=1e-3)
    assert figures["quiet_mv"] == pytest.approx(-200.0)
    assert figures["env_mv"] == pytest.approx(60.0)
    assert figures["env_rise_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["env_held_mv"] == pytest.approx(41.2, abs=1e-3)
    assert figures["env_cleared_mv"] == pytest.approx(-1.1, abs=1e-3)
    assert figures["dec_delay_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["kick_mv"] == pytest.approx(-0.4)
    assert figures["det_cin_ff"] == pytest.approx(20.0)
    assert figures["idac_ua"] == pytest.approx(20.0)
    assert figures["bias_error_pct"] == pytest.approx(-5.0)
    assert figures["bias_ua"] == pytest.approx(52.0)
    assert figures["baseband_ua"] == pytest.approx(14.4)
    assert figures["int_low_v"] == pytest.approx(1.2)
    assert figures["tail_low_v"] == pytest.approx(0.3)
    assert figures["cmp_offset_mv"] == pytest.approx(0.5)
    assert figures["dec_switches"] == 1
    assert figures["dec_errors"] == 0
    assert figures["dif_falling_steps"] == 0


def test_threshold_follows_the_crossing(case):
    # the same line moved 10 ns later
    rows = baseband_post.read_table(str(case), "sweep.txt")
    for row in rows[1:]:
        row["dif"] = 0.002 * (row["tenv"] - 80)
    figures = baseband_post.sweep_figures(rows, 1.8)
    assert figures["threshold_ns"] == pytest.approx(80.0)
    assert figures["int_mv_per_ns"] == pytest.approx(2.0)


def test_inverted_decision_is_counted(case):
    rewrite(case, "sweep.txt", "75 0.01 1.8", "75 0.01 0")
    rewrite(case, "sweep.txt", "100 0.06 1.8", "100 0.06 0")
    rewrite(case, "sweep.txt", "40 -0.06 0", "40 -0.06 1.8")
    code, figures = run(case)
    assert code == 0
    assert figures["dec_switches"] == 5
    assert figures["dec_errors"] == 2


def test_falling_integrator_has_no_threshold(case):
    rows = baseband_post.read_table(str(case), "sweep.txt")
    for row in rows:
        row["dif"] = -row["dif"]
    with pytest.raises(baseband_post.MeasureError):
        baseband_post.sweep_figures(rows, 1.8)


def test_falling_step_is_counted(case):
    rewrite(case, "sweep.txt", "80 0.02", "80 0.005")
    code, figures = run(case)
    assert code == 0
    assert figures["dif_falling_steps"] == 1


def test_worst_bias_error_in_both_orders(case):
    rewrite(case, "bias_supply.txt", "1.62 1.9e-05", "1.62 1.98e-05")
    rewrite(case, "bias_supply.txt", "1.03e-05 4e-06 1e-06", "1.03e-05 4e-06 1.07e-06")
    code, figures = run(case)
    assert code == 0
    assert figures["bias_error_pct"] == pytest.approx(7.0)
    rewrite(case, "bias_supply.txt", "1.07e-06", "0.9e-06")
    code, figures = run(case)
    assert figures["bias_error_pct"] == pytest.approx(-10.0)


def test_lowest_integrator_node_in_both_orders(case):
    rewrite(case, "sweep.txt", "0 -0.2 0 1.2 1.4", "0 -0.2 0 1.1 1.4")
    assert run(case)[1]["int_low_v"] == pytest.approx(1.1)
    rewrite(case, "sweep.txt", "0 -0.2 0 1.1 1.4", "0 -0.2 0 1.2 1.4")
    rewrite(case, "sweep.txt", "125 0.11 1.8 1.33 1.22", "125 0.11 1.8 1.33 1.15")
    assert run(case)[1]["int_low_v"] == pytest.approx(1.15)


def test_offset_of_the_other_sign(case):
    rewrite(case, "offset.txt", "-0.001 0\n0 0", "-0.001 0\n0 1.8")
    assert run(case)[1]["cmp_offset_mv"] == pytest.approx(-0.5)


def test_offset_with_two_switches_fails(case):
    rewrite(case, "offset.txt", "0.002 1.8", "0.002 0")
    assert run(case)[0] == 1


def test_offset_with_falling_decision_fails(case):
    path = case / "offset.txt"
    path.write_text("dif dec\n-0.002 1.8\n-0.001 1.8\n0.001 0\n0.002 0\n")
    assert run(case)[0] == 1


def test_empty_table_fails(case):
    rewrite(case, "detector.txt", "2e-14", "")
    assert run(case)[0] == 1


def test_missing_table_fails(case):
    os.remove(case / "period.txt")
    assert run(case)[0] == 1


def test_failed_measure_fails(case):
    rewrite(case, "sweep.txt", "60 -0.02 0", "60 1e+99 0")
    assert run(case)[0] == 1


def test_garbled_row_fails(case):
    rewrite(case, "bias.txt", "1.8 2e-05", "1.8 2e-O5")
    assert run(case)[0] == 1


def test_short_row_fails(case):
    rewrite(case, "period.txt", " 0.0196", "")
    assert run(case)[0] == 1


def test_wrong_columns_fail(case):
    rewrite(case, "sweep.txt", "tenv dif dec", "tenv dec dif")
    assert run(case)[0] == 1


def test_missing_quiet_window_fails(case):
    rewrite(case, "sweep.txt", "0 -0.2 0 1.2 1.4 0.31\n", "")
    assert run(case)[0] == 1
