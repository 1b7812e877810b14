"""The datasheet's crossed-corner table, from run logs with known figures."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "tests", "cases", "crossed", "two_corners.toml")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import crossed  # noqa: E402
from runs import RunError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from list_table import rows  # noqa: E402

FIGURES = {
    "ss_cold_1v98_rc_low": {"range": ("post.log", {"resonance_mhz": 956.5, "critical_code": 6.89}),
                            "s11": ("post.log", {"s11_max_db": -14.59}),
                            "noise": ("run.log", {"noise_excess_db": 13.0754}),
                            "model": ("command.log", {"calibrated_code": 19, "step_error_pct": 1.93,
                                                      "accumulator_mv_per_ns": 11.561, "false_window_pct": 2.975e-07})},
    "fs_hot_1v62": {"range": ("post.log", {"resonance_mhz": 910.9, "critical_code": 13.51}),
                    "s11": ("post.log", {"s11_max_db": -17.53}),
                    "noise": ("run.log", {"noise_excess_db": 14.8659}),
                    "model": ("command.log", {"calibrated_code": 38, "step_error_pct": 0.1,
                                              "accumulator_mv_per_ns": 10.034, "false_window_pct": 0.3293})},
}


def write_runs(folder, figures=FIGURES):
    for corner, benches in figures.items():
        for bench, (log, values) in benches.items():
            run = os.path.join(folder, bench, corner)
            os.makedirs(run, exist_ok=True)
            with open(os.path.join(run, log), "w") as handle:
                handle.write("Note: a line that is not a figure\n")
                for name, value in values.items():
                    handle.write("%s = %s\n" % (name, value))



def test_each_corner_gets_its_own_figures(tmp_path):
    write_runs(str(tmp_path))
    receiver = tmp_path / "receiver_runs" / "receiver" / "fs_hot_1v62"
    receiver.mkdir(parents=True)
    (receiver / "post.log").write_text("bit_errors = 2\ncode = 37\n")
    table = rows(crossed.table(CONFIG, str(tmp_path), str(tmp_path / "receiver_runs")))
    assert len(table) == 3
    assert table[1] == ["ss_cold_1v98_rc_low (ss, 1.98 V, -20 C, low R and C)",
                        "956.5", "6.9", "-14.6", "13.08", "19", "1.93", "11.56", "0.00", "not run"]
    assert table[2] == ["fs_hot_1v62 (fs, 1.62 V, 85 C, typical R and C)",
                        "910.9", "13.5", "-17.5", "14.87", "38", "0.10", "10.03", "0.33", "2 (code 37)"]


def test_missing_log_fails(tmp_path):
    write_runs(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "noise", "fs_hot_1v62", "run.log"))
    with pytest.raises(RunError, match="no run.log"):
        crossed.table(CONFIG, str(tmp_path), str(tmp_path / "none"))


def test_missing_figure_fails(tmp_path):
    write_runs(str(tmp_path))
    with open(os.path.join(str(tmp_path), "model", "ss_cold_1v98_rc_low", "command.log"), "w") as handle:
        handle.write("calibrated_code = 19\nstep_error_pct = nan\n")
    with pytest.raises(RunError, match="step_error_pct"):
        crossed.table(CONFIG, str(tmp_path), str(tmp_path / "none"))


def test_failed_bench_is_shown_as_failed(tmp_path):
    write_runs(str(tmp_path))
    with open(os.path.join(str(tmp_path), "model", "fs_hot_1v62", "command.log"), "w") as handle:
        handle.write("Note: a line that is not a figure\nmodel bench: comparator 0 does not switch exactly once\n")
    text = crossed.table(CONFIG, str(tmp_path), str(tmp_path / "none"))
    table = rows(text.split("\n\nAt ")[0])
    assert table[2][5:9] == ["failed"] * 4
    assert table[1][5] == "19"
    assert "At fs_hot_1v62 the run stopped with 'model bench: comparator 0 does not switch exactly once'." in text


def test_empty_log_without_error_fails(tmp_path):
    write_runs(str(tmp_path))
    with open(os.path.join(str(tmp_path), "noise", "ss_cold_1v98_rc_low", "run.log"), "w") as handle:
        handle.write("noise bench finished\n")
    with pytest.raises(RunError, match="no figure and no error in the noise run"):
        crossed.table(CONFIG, str(tmp_path), str(tmp_path / "none"))


def test_receiver_run_without_its_figures_fails(tmp_path):
    write_runs(str(tmp_path))
    receiver = tmp_path / "receiver_runs" / "receiver" / "ss_cold_1v98_rc_low"
    receiver.mkdir(parents=True)
    (receiver / "post.log").write_text("receiver_post: no STROBE edge\n")
    with pytest.raises(RunError, match="bit_errors"):
        crossed.table(CONFIG, str(tmp_path), str(tmp_path / "receiver_runs"))


def test_config_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "models"\n')
    assert crossed.main(["--config", str(config), "--runs", str(tmp_path), "--output", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
