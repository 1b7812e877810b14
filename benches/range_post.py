#!/usr/bin/env python3
"""Critical tail code and the trim's reach, step and Q from the range bench's admittance sweeps."""
import os
import sys

from table import numeric_rows, print_figures

CODES = 64
FILE = "range_admittance.txt"
HEADER = ["frequency", "codes", "g", "b"]
TRIM_CODES = 128
TRIM_FILE = "range_trim.txt"
BANK_FILE = "range_bank.txt"
BISECTION_FILE = "range_trim_bisection.txt"
BANK_HEADER = ["frequency", "bank_g", "bank_b"]
BAND_MHZ = (902.0, 928.0)
CENTRE_MHZ = 915.0


class RangeError(Exception):
    pass


def read_sweep(path, codes=CODES):
    """Return {code: [(frequency, g, b), ...]} from the appended wrdata blocks."""
    sweep = {}
    for number, (frequency, code, g, b) in numeric_rows(path, HEADER, RangeError):
        if code != int(code) or not 0 <= code < codes:
            raise RangeError("line %d of %s has code %g" % (number, path, code))
        sweep.setdefault(int(code), []).append((frequency, g, b))
    missing = [code for code in range(codes) if code not in sweep]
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


def measure_trim(path):
    """Reach, in-band step and chosen code of the trim sweep (frequency falls as the code rises)."""
    sweep = read_sweep(path, TRIM_CODES)
    frequencies = [resonance(sweep[code])[0] / 1e6 for code in range(TRIM_CODES)]
    steps = [frequencies[code] - frequencies[code + 1] for code in range(TRIM_CODES - 1)]
    in_band = [steps[code] for code in range(TRIM_CODES - 1)
               if any(BAND_MHZ[0] <= frequency <= BAND_MHZ[1] for frequency in frequencies[code:code + 2])]
    if not in_band:
        raise RangeError("no trim code resonates between %g and %g MHz (%.1f to %.1f MHz)"
                         % (BAND_MHZ[0], BAND_MHZ[1], min(frequencies), max(frequencies)))
    chosen = min(range(TRIM_CODES), key=lambda code: abs(frequencies[code] - CENTRE_MHZ))
    return {
        "trim_low_mhz": min(frequencies),
        "trim_high_mhz": max(frequencies),
        "trim_step_mhz": max(abs(step) for step in in_band),
        "trim_min_step_mhz": min(steps),
        "trim_code": chosen,
        "trim_mhz": frequencies[chosen],
    }


def measure_bank(path):
    """Q of the trim bank alone at full setting from its single-frequency admittance."""
    rows = [values for _, values in numeric_rows(path, BANK_HEADER, RangeError)]
    if len(rows) != 1:
        raise RangeError("%s has %d rows, expected one" % (path, len(rows)))
    _, conductance, susceptance = rows[0]
    if conductance <= 0 or susceptance <= 0:
        raise RangeError("%s has G %.3g S and B %.3g S, not a lossy capacitance" % (path, conductance, susceptance))
    return {"trim_q": susceptance / conductance}


def measure_all(path):
    """A mismatch sample bisects for its trim code instead of sweeping, and leaves a note that it did."""
    folder = os.path.dirname(path)
    figures = measure(path)
    bisected = os.path.isfile(os.path.join(folder, BISECTION_FILE))
    swept = os.path.isfile(os.path.join(folder, TRIM_FILE))
    if bisected and swept:
        raise RangeError("%s holds both a trim sweep and a bisection note" % folder)
    if not bisected:
        figures.update(measure_trim(os.path.join(folder, TRIM_FILE)))
    figures.update(measure_bank(os.path.join(folder, BANK_FILE)))
    return figures


def main():
    return print_figures("range_post", measure_all, FILE, RangeError)


if __name__ == "__main__":
    sys.exit(main())
