"""Known-answer cases for the decision deck's window counts."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "decision")
SCRIPT = os.path.join(ROOT, "benches", "decision_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import decision_post  # noqa: E402
from post_case import rewrite as edit, run_post  # noqa: E402


def run(folder):
    return run_post(SCRIPT, folder)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def rewrite(folder, old, new):
    edit(folder / "decision.txt", old, new)


# two -70 dBm windows decided 0 and one quiet window decided 1; window 0's ENV is left out
def test_known_answers():
    code, figures = run(CASE)
    assert code == 0
    assert figures == {"carrier_missed": 2, "quiet_fired": 1, "carrier_min_mv": -18.1, "quiet_max_mv": 6.9,
                       "envelope_min_mv": 30.4, "cleared_max_mv": 1.31}


# the worst margins picked whether they come first or last among their windows
def test_worst_in_both_orders(case):
    rewrite(case, "1 1 -18.1 0", "1 1 28.1 1")
    rewrite(case, "5 1 20.4 1", "5 1 -19.4 0")
    rewrite(case, "6 0 6.9 1", "6 0 -66.9 0")
    rewrite(case, "0 0 -205.5 0", "0 0 9.5 1")
    code, figures = run(case)
    assert code == 0
    assert figures["carrier_min_mv"] == -19.4
    assert figures["quiet_max_mv"] == 9.5
    assert figures["carrier_missed"] == 2
    assert figures["quiet_fired"] == 1


def test_missing_table(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("old, new", [
    ("3 0 -131.9 0", "3 0 -131.9x 0"),
    ("4 1 -7.2 0 45.8", "4 1 -7.2 0.5 45.8"),
    ("2 1 21.7 1", "2 2 21.7 1"),
    ("6 0 6.9 1 54.4 30.6 -1.19", "6 0 6.9 1 54.4 30.6"),
    ("7 0 -85.3", "8 0 -85.3"),
    ("5 1 20.4 1 43.7", "5 1 20.4 1 nan"),
    ("window carrier", "window quiet"),
])
def test_garbled_table_fails(case, old, new):
    rewrite(case, old, new)
    code, figures = run(case)
    assert code != 0 and not figures


def test_needs_both_kinds():
    rows = [{"window": 0, "carrier": 1.0, "margin_mv": 5.0, "decided": 1.0, "fired_ns": 40.0,
             "envelope_mv": 30.0, "cleared_mv": -1.0}] * 2
    with pytest.raises(decision_post.MeasureError):
        decision_post.figures(rows)
