"""Tests of the logic bench's runner on captured logs and stand-in benches.

The pass logs are the runner's own logs of the committed logic. logic_bench_fail.log is the bench's
log with tests/faults/logic_last_window_missed.patch applied, logic_reset_fail.log the reset test's
with DATA left out of the reset, and logic_bench_vvp_error.log what vvp printed for a truncated
image. logic_bench_missing.log and logic_bench_garbled.log are the pass log cut before its end and
with its figure's line damaged.
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    return (CASES / name).read_text()


def test_bench_pass():
    failures, groups = logic.parse_bench(read("logic_bench_pass.log"))
    assert failures == 0
    assert len(groups) == 7
    assert groups[0] == "group search: 148985 checks, 0 failed"


# the planted fault's run: the back-off group catches the result one code high
def test_bench_fail():
    failures, groups = logic.parse_bench(read("logic_bench_fail.log"))
    assert failures == 2191
    assert "group backoff: 26282 checks, 2191 failed" in groups


def test_reset_pass():
    assert logic.parse_reset(read("logic_reset_pass.log")) == 0


# DATA left out of the reset: unknown from the first sample until the first bit
def test_reset_fail():
    assert logic.parse_reset(read("logic_reset_fail.log")) == 741


@pytest.mark.parametrize(
    "name", ["logic_bench_missing.log", "logic_bench_garbled.log", "logic_bench_vvp_error.log"]
)
def test_bench_rejects(name):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(read(name))


def test_bench_rejects_error_beside_figure():
    text = read("logic_bench_pass.log") + "ERROR: pufra_cal_bench.sv:300: assertion\n"
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_bench_rejects_two_figures():
    text = read("logic_bench_pass.log") + "failures = 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_bench_rejects_groups_over_figure():
    text = read("logic_bench_fail.log").replace("failures = 2191", "failures = 2190")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_reset_rejects():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(read("logic_reset_pass.log").replace("unknown_outputs = 0", "unknown_outputs = 0.5"))
    with pytest.raises(logic.BenchError):
        logic.parse_reset("")


# the runner on stand-ins: figures through, and a failed tool is an error
def test_main_stand_ins(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = logic.main(["--bench", str(CASES / "logic_stub_bench.sv"), "--reset", str(CASES / "logic_stub_reset.sv")])
    output = capsys.readouterr().out.splitlines()
    assert status == 0
    assert "failures = 1" in output
    assert "unknown_outputs = 2" in output
    assert (tmp_path / "pufra_cal_bench.log").exists()


@pytest.mark.parametrize("bench", ["logic_broken.sv", "logic_stub_fatal.sv"])
def test_main_failed_bench(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--bench", str(CASES / bench), "--reset", str(CASES / "logic_stub_reset.sv")]) != 0


def test_main_missing_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
