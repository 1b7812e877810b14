#!/usr/bin/env python3
"""Table of the receiver with the total noise at every corner (make total-noise), for the docs."""
import argparse
import glob
import os
import sys

from runs import RunError, list_table, run_figures

RUNS = "build/total_noise/spec/receiver"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
DATA_BITS = 8


def corner_run(runs, corner):
    """The one run folder of a corner, whatever the --at suffix."""
    found = sorted(glob.glob(os.path.join(runs, corner + "_excess_db_*")))
    if len(found) != 1:
        raise RunError("%d total-noise runs at %s in %s, not 1" % (len(found), corner, runs))
    return found[0]


def row(runs, corner):
    run = corner_run(runs, corner)
    figures = run_figures(run)
    for needed in ("bit_errors", "code"):
        if needed not in figures:
            raise RunError("no %s in %s" % (needed, run))
    errors = int(figures["bit_errors"])
    if not 0 <= errors <= DATA_BITS + 1:
        raise RunError("%d bit errors in %s" % (errors, run))
    calibration = figures.get("calibration_us")
    return [corner, "%d" % figures["code"],
            "%.2f" % calibration if calibration is not None else "not given (CALERR or code out of range)",
            "%d" % errors]


def table(runs, corners=CORNERS):
    headings = ["corner", "calibrated code", "calibration, us", "bit errors of 8"]
    rows = [row(runs, corner) for corner in corners]
    return list_table("doc/total_noise.py from make total-noise", headings, rows)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, help="receiver folder of make total-noise")
    parser.add_argument("--output", default="doc/total_noise.rst")
    arguments = parser.parse_args(argv)
    try:
        text = table(arguments.runs)
    except (RunError, OSError) as error:
        print("total_noise: %s" % error, file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
