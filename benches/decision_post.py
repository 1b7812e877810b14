#!/usr/bin/env python3
"""Window decisions of the decision deck: -70 dBm windows decided 0, quiet windows decided 1, margins."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from measure import MeasureError, read_table  # noqa: E402

COLUMNS = ["window", "carrier", "margin_mv", "decided", "fired_ns", "envelope_mv", "cleared_mv"]


def read_windows(path):
    """One row a window, in window order, with flags of 0 or 1."""
    table = read_table(path, COLUMNS)
    rows = [dict(zip(COLUMNS, values)) for values in zip(*(table[name] for name in COLUMNS))]
    for index, row in enumerate(rows):
        for flag in ("carrier", "decided"):
            if row[flag] not in (0.0, 1.0):
                raise MeasureError("window %d of %s has %s %g, not 0 or 1" % (index, path, flag, row[flag]))
        if row["window"] != index:
            raise MeasureError("row %d of %s is window %g" % (index, path, row["window"]))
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
