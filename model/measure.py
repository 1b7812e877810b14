"""Readers and waveform measurements for the model bench's block runs."""
import math

import numpy


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Numeric columns of a whitespace table whose first line names them (wrdata or echo)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if not lines:
        raise MeasureError("%s is empty" % path)
    if lines[0] != list(columns):
        raise MeasureError("%s does not begin with the columns %s" % (path, " ".join(columns)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if fields == lines[0]:
            continue
        if len(fields) != len(columns):
            raise MeasureError("line %d of %s has %d fields, not %d" % (number, path, len(fields), len(columns)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError("line %d of %s is not numeric" % (number, path))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError("line %d of %s is not finite" % (number, path))
        rows.append(values)
    if not rows:
        raise MeasureError("%s holds no rows" % path)
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def crossing(time, values, level, rising=True, start=None, stop=None):
    """First time inside [start, stop] at which values pass level, linearly interpolated."""
    time = numpy.asarray(time)
    values = numpy.asarray(values)
    inside = numpy.ones(len(time), dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    index = numpy.nonzero(inside)[0]
    if len(index) < 2:
        raise MeasureError("no samples between %s and %s" % (start, stop))
    t = time[index]
    v = values[index] - level
    if not rising:
        v = -v
    passed = numpy.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(passed) == 0:
        raise MeasureError("the signal does not pass %g between %s and %s" % (level, start, stop))
    k = passed[0]
    return t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k])


def longest_step(time, start, stop):
    """Longest simulator step that lies inside [start, stop]."""
    time = numpy.asarray(time)
    inside = time[(time >= start) & (time <= stop)]
    if len(inside) < 2:
        raise MeasureError("no time points between %g and %g" % (start, stop))
    return float(numpy.max(numpy.diff(inside)))


def complex_envelope(time, values, frequency, start, stop, least_samples=16):
    """Complex amplitude of a ring near frequency, one least-squares fit a period.

    Each period is fitted with an offset, a slope, a cosine and a sine, so the
    tank's slowly moving differential DC does not enter the amplitude.
    Returns the centre times and c, where values ~ Re(c * exp(j w t)).
    """
    time = numpy.asarray(time)
    values = numpy.asarray(values)
    period = 1.0 / frequency
    omega = 2.0 * math.pi * frequency
    edges = numpy.arange(start, stop - 0.5 * period, period)
    centres = []
    amplitudes = []
    for left in edges:
        right = left + period
        inside = (time >= left) & (time < right)
        if numpy.count_nonzero(inside) < least_samples:
            raise MeasureError("only %d samples in the period at %.4g s, the tank is not resolved"
                               % (numpy.count_nonzero(inside), left))
        t = time[inside]
        middle = left + 0.5 * period
        basis = numpy.column_stack([numpy.ones_like(t), t - middle, numpy.cos(omega * t), numpy.sin(omega * t)])
        coefficients = numpy.linalg.lstsq(basis, values[inside], rcond=None)[0]
        centres.append(middle)
        amplitudes.append(coefficients[2] - 1j * coefficients[3])
    if not centres:
        raise MeasureError("no whole period between %g and %g" % (start, stop))
    return numpy.array(centres), numpy.array(amplitudes)


def exponential_fit(time, amplitude):
    """Rate and logarithmic intercept at time 0 of a straight line through log(amplitude)."""
    time = numpy.asarray(time)
    amplitude = numpy.asarray(amplitude)
    if len(time) < 3 or numpy.any(amplitude <= 0):
        raise MeasureError("an exponential needs three positive amplitudes")
    rate, intercept = numpy.polyfit(time, numpy.log(amplitude), 1)
    return rate, intercept
