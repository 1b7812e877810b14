#!/usr/bin/env python3
"""Critical tail code from the range bench's admittance sweep."""
import sys

from table import numeric_rows, print_figures

CODES = 64
FILE = "range_admittance.txt"
HEADER = ["frequency", "codes", "g", "b"]


class RangeError(Exception):
    pass


def read_sweep(path):
    """Return {code: [(frequency, g, b), ...]} from the appended wrdata blocks."""
    sweep = {}
    for number, (frequency, code, g, b) in numeric_rows(path, HEADER, RangeError):
        if code != int(code) or not 0 <= code < CODES:
            raise RangeError("line %d of %s has code %g" % (number, path, code))
        sweep.setdefault(int(code), []).append((frequency, g, b))
    missing = [code for code in range(CODES) if code not in sweep]
    if missing:
        raise RangeError("%s lacks codes %s" % (path, " ".join(str(code) for code in missing)))
    return sweep


def resonance(points):
    """Frequency and conductance where the susceptance rises through zero."""
    points = sorted(points)
    for (f1, g1, b1), (f2, g2, b2) in zip(points, points[1:]):
        if b1 < 0 <= b2:
            share = -b1 / (b2 - b1)
            return f1 + share * (f2 - f1), g1 + share * (g2 - g1)
    raise RangeError("no resonance between %.4g and %.4g Hz" % (points[0][0], points[-1][0]))


def critical_code(conductance):
    """Code, interpolated, where the net conductance first falls through zero."""
    for code in range(len(conductance) - 1):
        upper, lower = conductance[code], conductance[code + 1]
        if upper > 0 >= lower:
            return code + upper / (upper - lower)
    raise RangeError("the conductance does not cross zero within codes 0 to %d "
                     "(%.3g S at 0, %.3g S at %d)"
                     % (len(conductance) - 1, conductance[0], conductance[-1], len(conductance) - 1))


def measure(path):
    sweep = read_sweep(path)
    peaks = [resonance(sweep[code]) for code in range(CODES)]
    critical = critical_code([g for _, g in peaks])
    below = min(int(critical), CODES - 2)
    share = critical - below
    frequency = peaks[below][0] + share * (peaks[below + 1][0] - peaks[below][0])
    return {
        "critical_code": critical,
        "inside_codes": min(critical, CODES - 1 - critical),
        "resonance_mhz": frequency / 1e6,
        "conductance_code0_ms": peaks[0][1] * 1e3,
    }


def main():
    return print_figures("range_post", measure, FILE, RangeError)


if __name__ == "__main__":
    sys.exit(main())
