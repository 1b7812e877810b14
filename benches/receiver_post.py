#!/usr/bin/env python3
"""Bit errors, calibration time, step, code and window decisions from the receiver transient."""
import math
import os
import sys

BIT_US = 2.0
WINDOW_US = 0.5
Q_US = 0.125
STROBE_US = 0.1875
# the logic samples DEC one clock after STROBE rises
DECISION_US = 0.030
# the source noise is applied from this long before each Q rise
NOISE_BEFORE_US = 0.021
DATA_BITS = 8
CODE_MIN = 14
CODE_MAX = 58
MIN_WINDOWS = 3
# the tank is resolved from this long before each Q rise to this long after it
RESOLVED_BEFORE_US = 0.020
RESOLVED_AFTER_US = 0.075

COLUMNS = ["en", "done", "calerr", "data", "dvalid", "strobe", "intp", "intn",
           "tx_env", "vdd", "dec"] + ["code%d" % bit for bit in range(6)]


class WaveError(Exception):
    pass


def read_waves(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise WaveError("no waveform file %s" % path)
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveError("%s holds no data" % path)
    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveError("%s has no time column" % path)
    names = [strip_probe(name) for name in names]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveError("%s lacks columns %s" % (path, " ".join(missing)))
    waves = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError("line %d of %s has %d fields, not %d" % (number, path, len(row), len(names)))
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveError("line %d of %s is not numeric" % (number, path))
        if not all(math.isfinite(value) for value in values):
            raise WaveError("line %d of %s is not finite" % (number, path))
        for name, value in zip(names, values):
            waves[name].append(value)
    time = waves["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError("time in %s does not increase" % path)
    return waves


def strip_probe(name):
    """v(xrx.intp) becomes intp, v(done) becomes done."""
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def value_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise WaveError("time %.4g s lies outside the run" % when)
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return wave[low] + share * (wave[high] - wave[low])


def rising_edges(time, wave, level):
    edges = []
    for index in range(1, len(time)):
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, wave, level):
    return rising_edges(time, [-value for value in wave], -level)


def transmitted_bits(time, envelope):
    """Start time and bits of the pattern, read from the transmitter's envelope."""
    peak = max(envelope)
    starts = rising_edges(time, envelope, peak / 2)
    if not starts:
        raise WaveError("the transmitter envelope has no rising edge")
    start = starts[0]
    bit = BIT_US * 1e-6
    bits = [int(value_at(time, envelope, start + (slot + 0.5) * bit) > peak / 2)
            for slot in range(DATA_BITS + 1)]
    if bits[0] != 1:
        raise WaveError("the pattern does not begin with a start bit")
    return start, bits[1:]


def received_bits(time, waves, level):
    rises = rising_edges(time, waves["dvalid"], level)
    falls = falling_edges(time, waves["dvalid"], level)
    bits = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        end = later[0] if later else time[-1]
        bits.append((rise, int(value_at(time, waves["data"], (rise + end) / 2) > level)))
    return bits


def count_bit_errors(start, sent, received):
    """Every sent bit needs exactly one right bit within half a bit of its slot's end."""
    bit = BIT_US * 1e-6
    errors = 0
    used = set()
    for slot, value in enumerate(sent, start=1):
        end = start + (slot + 1) * bit
        matches = [index for index, (when, _) in enumerate(received)
                   if end - bit / 2 <= when < end + bit / 2]
        used.update(matches)
        if len(matches) != 1 or received[matches[0]][1] != value:
            errors += 1
    errors += len(received) - len(used)
    return errors


def final_code(time, waves, level, when):
    return sum((value_at(time, waves["code%d" % bit], when) > level) << bit for bit in range(6))


def accumulated_step(time, waves, level, start):
    """Mean INTP - INTN before the strobe in ones windows, less that in zeros windows."""
    envelope = waves["tx_env"]
    peak = max(envelope)
    ones, zeros = [], []
    for strobe in rising_edges(time, waves["strobe"], level):
        opened = strobe - STROBE_US * 1e-6
        if opened < start - WINDOW_US * 1e-6:
            continue
        samples = [value_at(time, envelope, opened + share * Q_US * 1e-6) for share in (0, 0.5, 1)]
        before = strobe - 1e-9
        output = value_at(time, waves["intp"], before) - value_at(time, waves["intn"], before)
        if min(samples) > peak / 2:
            ones.append(output)
        elif max(samples) < peak / 2:
            zeros.append(output)
    if len(ones) < MIN_WINDOWS or len(zeros) < MIN_WINDOWS:
        return None
    return 1e3 * (sum(ones) / len(ones) - sum(zeros) / len(zeros))


def read_steps(path):
    """Every time point of the run and Q, as written before linearize."""
    if not os.path.isfile(path):
        raise WaveError("no time-point file %s" % path)
    time, quench = [], []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3 or lines[0][0].lower() != "time":
        raise WaveError("%s holds no time points" % path)
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != 2:
            raise WaveError("line %d of %s has %d fields, not 2" % (number, path, len(row)))
        try:
            when, value = float(row[0]), float(row[1])
        except ValueError:
            raise WaveError("line %d of %s is not numeric" % (number, path))
        # ngspice repeats a time point where a breakpoint falls on an accepted step
        if time and when < time[-1]:
            raise WaveError("time in %s goes back at line %d" % (path, number))
        time.append(when)
        quench.append(value)
    return time, quench


def resolved_step(time, quench):
    """Longest step, in ns, from shortly before each Q rise until the window's decision is formed."""
    rises = rising_edges(time, quench, max(quench) / 2)
    if not rises:
        raise WaveError("Q never rises")
    worst = 0.0
    for rise in rises:
        start = rise - RESOLVED_BEFORE_US * 1e-6
        end = min(rise + RESOLVED_AFTER_US * 1e-6, time[-1])
        for index in range(1, len(time)):
            if time[index] > start and time[index - 1] < end:
                worst = max(worst, time[index] - time[index - 1])
    return worst * 1e9


def window_decisions(time, waves, level, done):
    """Reception windows after DONE: quiet ones decided 1 and carrier ones decided 0.

    A window is quiet when the transmitter's envelope stays under half its peak from the start of the
    noise interval before its Q rise to its strobe, and a carrier window when it stays over it.
    Windows with an envelope edge in that interval count as neither.
    """
    envelope = waves["tx_env"]
    half = max(envelope) / 2
    counts = {"quiet_windows": 0, "quiet_windows_fired": 0, "carrier_windows": 0, "carrier_windows_missed": 0}
    for strobe in rising_edges(time, waves["strobe"], level):
        sampled = strobe + DECISION_US * 1e-6
        if strobe < done or sampled > time[-1]:
            continue
        opened = strobe - (STROBE_US + NOISE_BEFORE_US) * 1e-6
        samples = [value_at(time, envelope, opened + share * (strobe - opened)) for share in
                   [index / 20 for index in range(21)]]
        decided = value_at(time, waves["dec"], sampled) > level
        if half <= 0 or max(samples) < half:
            counts["quiet_windows"] += 1
            counts["quiet_windows_fired"] += int(decided)
        elif min(samples) > half:
            counts["carrier_windows"] += 1
            counts["carrier_windows_missed"] += int(not decided)
    return counts


def strobe_margins(time, waves, level):
    """INTP - INTN in mV just before every strobe."""
    margins = []
    for strobe in rising_edges(time, waves["strobe"], level):
        before = strobe - 1e-9
        if before < time[0]:
            continue
        margins.append((strobe, 1e3 * (value_at(time, waves["intp"], before) - value_at(time, waves["intn"], before))))
    return margins


def measure(path):
    waves = read_waves(path)
    time = waves["time"]
    level = max(waves["vdd"]) / 2
    figures = {}
    notes = []

    start = None
    if max(waves["tx_env"]) > 0:
        start, sent = transmitted_bits(time, waves["tx_env"])
        received = received_bits(time, waves, level)
        figures["bit_errors"] = count_bit_errors(start, sent, received)
        notes.append("sent %s, received %s" % ("".join(map(str, sent)),
                                               "".join(str(value) for _, value in received) or "nothing"))
    else:
        notes.append("bit_errors and step_mv not given: the run ends before the pattern")

    done = rising_edges(time, waves["done"], level)
    enable = rising_edges(time, waves["en"], level)
    if not enable:
        raise WaveError("EN never rises")
    if done:
        code = final_code(time, waves, level, min(done[0] + 100e-9, time[-1]))
        figures["code"] = code
        calerr = value_at(time, waves["calerr"], time[-1]) > level
        if calerr:
            notes.append("calibration_us not given: CALERR is high")
        elif not CODE_MIN <= code <= CODE_MAX:
            notes.append("calibration_us not given: code %d lies outside %d to %d" % (code, CODE_MIN, CODE_MAX))
        else:
            figures["calibration_us"] = (done[0] - enable[0]) * 1e6
    else:
        notes.append("calibration_us and code not given: DONE never rises")

    figures["margins"] = strobe_margins(time, waves, level)

    if done:
        counts = window_decisions(time, waves, level, done[0])
        figures.update(counts)
    else:
        notes.append("window counts not given: DONE never rises")

    step = None if start is None else accumulated_step(time, waves, level, start)
    if start is None:
        pass
    elif step is None:
        notes.append("step_mv not given: fewer than %d clean windows of each kind" % MIN_WINDOWS)
    else:
        figures["step_mv"] = step
    return figures, notes


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "receiver.dat")
    steps = os.path.join(os.path.dirname(path), "steps.dat")
    try:
        figures, notes = measure(path)
        figures["fine_step_ns"] = resolved_step(*read_steps(steps))
    except WaveError as error:
        print("receiver_post: %s" % error, file=sys.stderr)
        return 1
    margins = figures.pop("margins")
    with open(os.path.join(os.path.dirname(path), "margins.txt"), "w") as handle:
        handle.write("code %s\n" % figures.get("code", "none"))
        for strobe, margin in margins:
            handle.write("%.6f %.3f\n" % (strobe * 1e6, margin))
    for note in notes:
        print("note: %s" % note)
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
