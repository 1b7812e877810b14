#!/usr/bin/env python3
"""Window decisions of the decision deck: -70 dBm windows decided 0, quiet windows decided 1, margins."""
import math
import os
import sys

COLUMNS = ["window", "carrier", "margin_mv", "decided", "fired_ns", "envelope_mv", "cleared_mv"]

# ngspice keeps a failed measure's old value, which the deck never leaves this large
MISSING = 1e30


class MeasureError(Exception):
    pass


def read_windows(path):
    """One row a window, in window order, with flags of 0 or 1."""
    if not os.path.isfile(path):
        raise MeasureError("no window table %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise MeasureError("%s does not begin with the columns %s" % (path, " ".join(COLUMNS)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError("line %d of %s has %d fields, not %d" % (number, path, len(fields), len(COLUMNS)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("line %d of %s is not numeric" % (number, path))
        if not all(math.isfinite(value) and abs(value) < MISSING for value in values):
            raise MeasureError("line %d of %s holds a failed measure" % (number, path))
        row = dict(zip(COLUMNS, values))
        for flag in ("carrier", "decided"):
            if row[flag] not in (0.0, 1.0):
                raise MeasureError("line %d of %s has %s %g, not 0 or 1" % (number, path, flag, row[flag]))
        if row["window"] != len(rows):
            raise MeasureError("line %d of %s is window %g, not %d" % (number, path, row["window"], len(rows)))
        rows.append(row)
    return rows


def figures(rows):
    carrier = [row for row in rows if row["carrier"]]
    quiet = [row for row in rows if not row["carrier"]]
    if not carrier or not quiet:
        raise MeasureError("the deck needs windows with and without the carrier")
    # ENV - ENVREF at the first Q rise comes from the operating point, so that window is left out
    return {
        "carrier_missed": sum(1 for row in carrier if not row["decided"]),
        "quiet_fired": sum(1 for row in quiet if row["decided"]),
        "carrier_min_mv": min(row["margin_mv"] for row in carrier),
        "quiet_max_mv": max(row["margin_mv"] for row in quiet),
        "envelope_min_mv": min(row["envelope_mv"] for row in rows),
        "cleared_max_mv": max(abs(row["cleared_mv"]) for row in rows[1:]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_windows(os.path.join(folder, "decision.txt")))
    except MeasureError as error:
        print("decision_post: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
