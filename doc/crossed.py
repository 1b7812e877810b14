#!/usr/bin/env python3
"""Table of the block benches at the crossed corners (make crossed), for the datasheet."""
import argparse
import os
import sys
import tomllib

from runs import RunError, list_table, run_figures

CONFIG = "benches/crossed.toml"
RUNS = "build/crossed/spec"
RECEIVER_RUNS = "build/crossed_receiver/spec"

# column heading, bench, log, figure, format
COLUMNS = [
    ("tank resonance, MHz", "range", "post.log", "resonance_mhz", "%.1f"),
    ("critical code", "range", "post.log", "critical_code", "%.1f"),
    ("worst S11, dB", "s11", "post.log", "s11_max_db", "%.1f"),
    ("noise over the source, dB", "noise", "run.log", "noise_excess_db", "%.2f"),
    ("model's code", "model", "command.log", "calibrated_code", "%d"),
    ("model step error, %", "model", "command.log", "step_error_pct", "%.2f"),
    ("accumulator gain, mV/ns", "model", "command.log", "accumulator_mv_per_ns", "%.2f"),
    ("false windows at -70 dBm, % (model)", "model", "command.log", "false_window_pct", "%.2f"),
]


def corners(config):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    found = table.get("corner", [])
    if not found:
        raise RunError("%s defines no corner" % config)
    return found


def describe(corner):
    passives = "%s R and C" % corner["res"] if "res" in corner else "typical R and C"
    return "%s, %.2f V, %d C, %s" % (corner["process"], corner["vdd"], corner["temp"], passives)


def receiver_cell(folder, name):
    run = os.path.join(folder, "receiver", name)
    if not os.path.isdir(run):
        return "not run"
    figures = run_figures(run)
    for needed in ("bit_errors", "code"):
        if needed not in figures:
            raise RunError("no %s in %s" % (needed, run))
    return "%d (code %d)" % (figures["bit_errors"], figures["code"])


def bench_failure(folder, log, bench):
    """The bench's own error line, when its run printed no figure at all."""
    with open(os.path.join(folder, log)) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if lines and lines[-1].startswith("%s bench: " % bench):
        return lines[-1]
    return None


def table(config, runs, receiver_runs):
    headings = ["corner"] + [column[0] for column in COLUMNS] + ["receiver bit errors of 8"]
    rows = []
    failures = []
    for corner in corners(config):
        cells = ["%s (%s)" % (corner["name"], describe(corner))]
        for _, bench, log, figure, style in COLUMNS:
            folder = os.path.join(runs, bench, corner["name"])
            figures = run_figures(folder, log)
            if not figures:
                failure = bench_failure(folder, log, bench)
                if failure is None:
                    raise RunError("no figure and no error in the %s run at %s" % (bench, corner["name"]))
                if (corner["name"], failure) not in failures:
                    failures.append((corner["name"], failure))
                cells.append("failed")
                continue
            if figure not in figures:
                raise RunError("no %s in the %s run at %s" % (figure, bench, corner["name"]))
            cells.append(style % figures[figure])
        cells.append(receiver_cell(receiver_runs, corner["name"]))
        rows.append(cells)
    text = list_table("doc/crossed.py from make crossed", headings, rows)
    for name, failure in failures:
        text += "\nAt %s the run stopped with '%s'.\n" % (name, failure)
    return text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS, help="spec folder of make crossed")
    parser.add_argument("--receiver-runs", default=RECEIVER_RUNS, help="spec folder of the receiver at some crossings")
    parser.add_argument("--output", default="doc/crossed.rst")
    arguments = parser.parse_args(argv)
    try:
        text = table(arguments.config, arguments.runs, arguments.receiver_runs)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print("crossed: %s" % error, file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
