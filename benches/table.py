"""Numeric rows of an ngspice wrdata file, appended block by block with its header."""
import math
import os
import sys


def numeric_rows(path, header, error):
    """Yield (line number, values) for each data line; raise error on anything else."""
    if not os.path.isfile(path):
        raise error("no file %s" % path)
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or [field.lower() for field in fields] == header:
                continue
            if len(fields) != len(header):
                raise error("line %d of %s has %d fields" % (number, path, len(fields)))
            try:
                values = tuple(float(field) for field in fields)
            except ValueError:
                raise error("line %d of %s is not numeric" % (number, path))
            if not all(math.isfinite(value) for value in values):
                raise error("line %d of %s is not finite" % (number, path))
            yield number, values


def print_figures(script, measure, filename, error):
    """Measure the named file in $SIGNOFF_DIR and print its figures; 1 on failure."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, filename))
    except error as failure:
        print("%s: %s" % (script, failure), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    return 0
