#!/usr/bin/env python3
"""Slack and routing figures of a finished ORFS run of pufra_cal."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The stock metrics keep six significant digits and our corner report four decimals.
AGREEMENT_NS = 1e-3

HEADER = re.compile(r"^finish corner (\S+) (\S+)$")
SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
RULE = re.compile(r"^[-=]+$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def corner_slacks(text, path):
    """Worst slack of every (corner, check) section of 6_finish_corners.rpt."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line):
            continue

        header = HEADER.match(line)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowReportError(f"{path}:{number}: {section[0]} {section[1]} given twice")
            slacks[section] = []
            continue

        if section is None:
            raise FlowReportError(f"{path}:{number}: text before any corner: {line!r}")
        if line.split() == ["Group", "Slack"]:
            continue
        row = SLACK_ROW.match(line)
        if not row or NUMBER.match(row.group(1).split()[-1]):
            raise FlowReportError(f"{path}:{number}: unreadable line {line!r}")
        slacks[section].append(float(row.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if values is None:
                raise FlowReportError(f"{path}: no {check} slack at the {corner} corner")
            if not values:
                raise FlowReportError(f"{path}: the {corner} corner timed no {check} path")
            worst[corner, check] = min(values)
    return worst


def drc_entries(text, path):
    """Violations listed in detailed routing's DRC report (empty when clean)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox =")):
            raise FlowReportError(f"{path}:{number}: unreadable line {line!r}")
    return count


def figures(reports, logs):
    reports = Path(reports)
    logs = Path(logs)

    # Per-corner slack comes from our POST_FINAL_REPORT_TCL hook, run in the final stage's own
    # session after its extraction. Its worst must match the stock finish metrics of 6_report.json.
    corner_report = reports / "6_finish_corners.rpt"
    worst = corner_slacks(read_text(corner_report), corner_report)
    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)

    result = {}
    for check in CHECKS:
        slack = min(worst[corner, check] for corner in CORNERS)
        stock = metric(finish, f"finish__timing__{check}__ws", finish_path)
        if abs(stock - slack) > AGREEMENT_NS:
            raise FlowReportError(
                f"{check} slack {slack} ns in {corner_report} disagrees with {stock} ns in {finish_path}"
            )
        result[f"{check}_slack_ns"] = slack

    # The violation count is detailed routing's own metric after its last iteration, and its
    # DRC report must list exactly as many.
    route_path = logs / "5_2_route.json"
    violations = metric(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if violations != int(violations) or violations < 0:
        raise FlowReportError(f"{route_path}: {violations} is not a violation count")
    drc_path = reports / "5_route_drc.rpt"
    listed = drc_entries(read_text(drc_path), drc_path)
    if listed != violations:
        raise FlowReportError(f"{drc_path} lists {listed} violations, {route_path} counts {int(violations)}")
    result["route_violations"] = int(violations)

    return result, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the run's reports folder (REPORTS_DIR)")
    parser.add_argument("logs", help="the run's logs folder (LOG_DIR)")
    args = parser.parse_args(argv)

    try:
        result, worst = figures(args.reports, args.logs)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup {worst[corner, 'setup']:.4f} ns, hold {worst[corner, 'hold']:.4f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
