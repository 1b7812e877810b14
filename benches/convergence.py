#!/usr/bin/env python3
"""Compare the strobe margins and codes of two receiver runs, the second with the fine step halved."""
import sys

# strobes of the two runs must line up within this
ALIGN_US = 0.005


class MarginError(Exception):
    pass


def read_margins(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MarginError("cannot read %s: %s" % (path, error.strerror))
    if not lines or len(lines[0]) != 2 or lines[0][0] != "code":
        raise MarginError("%s does not begin with its code" % path)
    code = lines[0][1]
    margins = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != 2:
            raise MarginError("line %d of %s has %d fields, not 2" % (number, path, len(row)))
        try:
            margins.append((float(row[0]), float(row[1])))
        except ValueError:
            raise MarginError("line %d of %s is not numeric" % (number, path))
    if not margins:
        raise MarginError("%s holds no strobe" % path)
    return code, margins


def compare(reference, halved):
    """Largest margin shift in mV and the strobe where it occurs."""
    if len(reference) != len(halved):
        raise MarginError("the runs have %d and %d strobes" % (len(reference), len(halved)))
    worst, where = 0.0, None
    for (first_time, first), (second_time, second) in zip(reference, halved):
        if abs(first_time - second_time) > ALIGN_US:
            raise MarginError("strobes at %.4f and %.4f us do not line up" % (first_time, second_time))
        if where is None or abs(second - first) > abs(worst):
            worst, where = second - first, first_time
    return worst, where


def main(argv):
    if len(argv) != 3:
        print("usage: convergence.py MARGINS MARGINS_HALVED_STEP", file=sys.stderr)
        return 2
    try:
        code, reference = read_margins(argv[1])
        code_halved, halved = read_margins(argv[2])
        shift, where = compare(reference, halved)
    except MarginError as error:
        print("convergence: %s" % error, file=sys.stderr)
        return 1
    print("code = %s, with the step halved %s" % (code, code_halved))
    print("strobes = %d" % len(reference))
    print("largest margin shift = %.2f mV at %.4f us" % (shift, where))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
