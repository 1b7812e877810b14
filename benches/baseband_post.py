#!/usr/bin/env python3
"""Figures of the baseband bench from the tables that benches/baseband.sp writes."""
import math
import os
import sys

# ngspice keeps a failed measure's old value, so the deck preloads this one
MISSING = 1e99

BIAS_NOMINAL_UA = {"idac": 20.0, "vbi": 10.0, "idet": 4.0, "ith": 1.0, "iint": 2.0}

# DEC must agree with the sign of INTP - INTN wherever the difference exceeds this
DECISION_BAND_V = 0.015

TABLES = {
    "bias.txt": ["supply", "idac", "vbi", "idet", "ith", "iint"],
    "bias_supply.txt": ["supply", "idac", "vbi", "idet", "ith", "iint"],
    "detector.txt": ["cin"],
    "sweep.txt": ["tenv", "dif", "dec", "intp", "intn", "tail"],
    "period.txt": ["level", "rise10", "rise90", "held", "cleared", "strobe", "decrise",
                   "ibias", "idet", "iint", "icmp", "before1", "before2", "after"],
    "offset.txt": ["dif", "dec"],
}


class MeasureError(Exception):
    pass


def read_table(folder, name):
    """Rows of a whitespace table whose first line names its columns."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError("no table %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != TABLES[name]:
        raise MeasureError("%s does not begin with the columns %s" % (path, " ".join(TABLES[name])))
    if len(lines) < 2:
        raise MeasureError("%s holds no rows" % path)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(TABLES[name]):
            raise MeasureError("line %d of %s has %d fields, not %d"
                               % (number, path, len(fields), len(TABLES[name])))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("line %d of %s is not numeric" % (number, path))
        if not all(math.isfinite(value) and abs(value) < MISSING / 10 for value in values):
            raise MeasureError("line %d of %s holds a failed measure" % (number, path))
        rows.append(dict(zip(TABLES[name], values)))
    return rows


def bias_figures(nominal_rows, supply_rows):
    if len(nominal_rows) != 1 or len(supply_rows) != 2:
        raise MeasureError("bias tables need one row at the corner and two at the supply extremes")
    figures = {}
    for name, nominal in BIAS_NOMINAL_UA.items():
        figures["%s_ua" % name] = nominal_rows[0][name] * 1e6
    worst = 0.0
    for row in nominal_rows + supply_rows:
        for name, nominal in BIAS_NOMINAL_UA.items():
            error = (row[name] * 1e6 / nominal - 1.0) * 100.0
            if abs(error) > abs(worst):
                worst = error
    figures["bias_error_pct"] = worst
    return figures


def crossing(rows, key, value):
    """First tenv at which rows[key] rises through value, interpolated."""
    for before, after in zip(rows, rows[1:]):
        if before[key] <= value < after[key]:
            share = (value - before[key]) / (after[key] - before[key])
            return before["tenv"] + share * (after["tenv"] - before["tenv"])
    return None


def sweep_figures(rows, supply):
    rows = sorted(rows, key=lambda row: row["tenv"])
    if len(rows) < 3 or rows[0]["tenv"] != 0:
        raise MeasureError("the sweep needs a quiet window (tenv 0) and at least two envelopes")
    durations = [row["tenv"] for row in rows]
    if len(set(durations)) != len(durations):
        raise MeasureError("the sweep repeats an envelope duration")

    decisions = [1 if row["dec"] > supply / 2 else 0 for row in rows]
    switches = sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)
    errors = sum(1 for row, decision in zip(rows, decisions)
                 if abs(row["dif"]) > DECISION_BAND_V and decision != (row["dif"] > 0))
    falling = sum(1 for before, after in zip(rows, rows[1:]) if after["dif"] <= before["dif"])

    threshold = crossing(rows, "dif", 0.0)
    if threshold is None:
        raise MeasureError("INTP - INTN never rises through zero over the sweep")

    # slope over the envelopes alone, least squares
    envelopes = rows[1:]
    mean_t = sum(row["tenv"] for row in envelopes) / len(envelopes)
    mean_d = sum(row["dif"] for row in envelopes) / len(envelopes)
    spread = sum((row["tenv"] - mean_t) ** 2 for row in envelopes)
    slope = sum((row["tenv"] - mean_t) * (row["dif"] - mean_d) for row in envelopes) / spread

    return {
        "threshold_ns": threshold,
        "int_mv_per_ns": slope * 1e3,
        "quiet_mv": rows[0]["dif"] * 1e3,
        "int_low_v": min(min(row["intp"], row["intn"]) for row in rows),
        "tail_low_v": min(row["tail"] for row in rows),
        "dec_switches": switches,
        "dec_errors": errors,
        "dif_falling_steps": falling,
    }


def kickback(row):
    """Step in INTP - INTN from 312 ns to 320 ns, less the slope seen from 300 ns to 312 ns."""
    slope = (row["before2"] - row["before1"]) / 12.0
    return row["after"] - row["before2"] - slope * 8.0


def period_figures(row, cin):
    if row["level"] <= 0:
        raise MeasureError("the envelope level is not positive")
    return {
        "det_cin_ff": cin * 1e15,
        "env_mv": row["level"] * 1e3,
        "env_rise_ns": (row["rise90"] - row["rise10"]) * 1e9,
        "env_held_mv": row["held"] * 1e3,
        "env_cleared_mv": row["cleared"] * 1e3,
        "dec_delay_ns": (row["decrise"] - row["strobe"]) * 1e9,
        "kick_mv": kickback(row) * 1e3,
        "bias_ua": row["ibias"] * 1e6,
        "det_ua": row["idet"] * 1e6,
        "int_ua": row["iint"] * 1e6,
        "cmp_ua": row["icmp"] * 1e6,
        "baseband_ua": (row["idet"] + row["iint"] + row["icmp"]) * 1e6,
    }


def offset_figure(rows, supply):
    """Input difference at which a ramp flips DEC from 0 to 1, exactly once."""
    if any(after["dif"] <= before["dif"] for before, after in zip(rows, rows[1:])):
        raise MeasureError("the offset ramp does not rise")
    decisions = [1 if row["dec"] > supply / 2 else 0 for row in rows]
    changes = [index for index in range(1, len(rows)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or decisions[0] != 0:
        raise MeasureError("DEC does not switch once from 0 to 1 over the offset ramp")
    index = changes[0]
    return {"cmp_offset_mv": (rows[index - 1]["dif"] + rows[index]["dif"]) / 2 * 1e3}


def measure(folder):
    tables = {name: read_table(folder, name) for name in TABLES}
    supply = tables["bias.txt"][0]["supply"]
    if not 1.0 < supply < 2.5:
        raise MeasureError("supply %.4g V is implausible" % supply)
    if len(tables["period.txt"]) != 1 or len(tables["detector.txt"]) != 1:
        raise MeasureError("period and detector tables need exactly one row")
    figures = {}
    figures.update(bias_figures(tables["bias.txt"], tables["bias_supply.txt"]))
    figures.update(period_figures(tables["period.txt"][0], tables["detector.txt"][0]["cin"]))
    figures.update(sweep_figures(tables["sweep.txt"], supply))
    figures.update(offset_figure(tables["offset.txt"], supply))
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as error:
        print("baseband_post: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
