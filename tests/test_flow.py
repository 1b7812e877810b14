"""Tests of the flow's report reader and the failure paths of its script."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def run_reader(folder, capsys):
    status = flow_report.main([str(folder), str(folder)])
    return status, capsys.readouterr()


# captured run
def test_clean_run_known_answer(capsys):
    status, output = run_reader(CASES / "clean", capsys)
    assert status == 0
    lines = output.out.splitlines()
    assert "setup_slack_ns = 7.8651" in lines
    assert "hold_slack_ns = 0.0789" in lines
    assert "route_violations = 0" in lines


def test_each_corner_is_printed(capsys):
    status, output = run_reader(CASES / "clean", capsys)
    assert status == 0
    assert "flow: slow corner, setup 7.8651 ns, hold 0.2007 ns" in output.out
    assert "flow: fast corner, setup 9.9799 ns, hold 0.0789 ns" in output.out


# worst of the two corners, either way round
def test_slow_worse_setup_fast_worse_hold():
    result, worst = flow_report.figures(CASES / "clean", CASES / "clean")
    assert worst["slow", "setup"] < worst["fast", "setup"]
    assert worst["fast", "hold"] < worst["slow", "hold"]
    assert result["setup_slack_ns"] == pytest.approx(7.8651, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.0789, abs=1e-4)


def test_fast_worse_setup_slow_worse_hold():
    result, worst = flow_report.figures(CASES / "swapped", CASES / "swapped")
    assert worst["fast", "setup"] < worst["slow", "setup"]
    assert worst["slow", "hold"] < worst["fast", "hold"]
    assert result["setup_slack_ns"] == pytest.approx(7.8651, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.0789, abs=1e-4)


def test_negative_slack_is_kept():
    result, _ = flow_report.figures(CASES / "negative", CASES / "negative")
    assert result["setup_slack_ns"] == pytest.approx(-0.4213, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-4)


def test_routing_violations_are_counted():
    result, _ = flow_report.figures(CASES / "violations", CASES / "violations")
    assert result["route_violations"] == 39


# missing or garbled input
@pytest.mark.parametrize(
    "name", ["6_finish_corners.rpt", "6_report.json", "5_2_route.json", "5_route_drc.rpt"]
)
def test_missing_file_fails(name, tmp_path, capsys):
    folder = copy_case("clean", tmp_path)
    (folder / name).unlink()
    status, output = run_reader(folder, capsys)
    assert status == 1
    assert name in output.err
    assert "slack_ns" not in output.out


def test_missing_corner_fails(tmp_path, capsys):
    folder = copy_case("clean", tmp_path)
    report = folder / "6_finish_corners.rpt"
    text = report.read_text()
    report.write_text(text[: text.index("finish corner fast setup")].rstrip("=\n") + "\n")
    status, output = run_reader(folder, capsys)
    assert status == 1
    assert "fast corner" in output.err


def test_empty_corner_section_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    report = folder / "6_finish_corners.rpt"
    lines = report.read_text().splitlines()
    start = lines.index("finish corner slow hold")
    end = lines.index("finish corner fast setup")
    kept = lines[: start + 2] + lines[end - 2 :]
    report.write_text("\n".join(kept) + "\n")
    with pytest.raises(flow_report.FlowReportError, match="timed no hold path"):
        flow_report.figures(folder, folder)


@pytest.mark.parametrize("garbled", ["7.86S1", "7.86 51", "7,8651", "nan"])
def test_garbled_slack_fails(garbled, tmp_path, capsys):
    folder = copy_case("clean", tmp_path)
    report = folder / "6_finish_corners.rpt"
    report.write_text(report.read_text().replace("7.8651", garbled))
    status, output = run_reader(folder, capsys)
    assert status == 1
    assert "unreadable line" in output.err


def test_garbled_metric_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__hold__ws"] = "N/A"
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow_report.FlowReportError, match="not a number"):
        flow_report.figures(folder, folder)


def test_truncated_json_fails(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / "5_2_route.json"
    path.write_text(path.read_text()[:20])
    with pytest.raises(flow_report.FlowReportError, match="not JSON"):
        flow_report.figures(folder, folder)


def test_corner_report_must_match_finish_metrics(tmp_path):
    folder = copy_case("clean", tmp_path)
    path = folder / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = 2 * metrics["finish__timing__setup__ws"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow_report.FlowReportError, match="disagrees"):
        flow_report.figures(folder, folder)


def test_drc_report_must_match_route_metric(tmp_path):
    folder = copy_case("violations", tmp_path)
    report = folder / "5_route_drc.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(lines[3:]) + "\n")
    with pytest.raises(flow_report.FlowReportError, match="lists 38 violations"):
        flow_report.figures(folder, folder)


def test_garbled_drc_report_fails(tmp_path):
    folder = copy_case("violations", tmp_path)
    report = folder / "5_route_drc.rpt"
    report.write_text("[ERROR DRT-0000] report cut off\n" + report.read_text())
    with pytest.raises(flow_report.FlowReportError, match="unreadable line"):
        flow_report.figures(folder, folder)


# the script itself
def test_script_fails_without_orfs(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run(
        [str(ROOT / "flow" / "run.sh")], env=environment, capture_output=True, text=True, timeout=60
    )
    assert run.returncode != 0
    assert "no ORFS" in run.stderr
    assert "slack_ns" not in run.stdout
