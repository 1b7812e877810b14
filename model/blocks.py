"""Terms of the receiver model from the model bench's block runs, one reader a deck."""
import math

import numpy

from measure import MeasureError, complex_envelope, crossing, exponential_fit, longest_step, read_table
from pufra_model import GrowthProfile, LAST_CODE, QUENCH_PERIOD

# QS at 0.65 V is the reference of every start amplitude
TURN_ON_LEVEL = 0.65

# the tank grows exponentially up to here; above it the pair compresses
LINEAR_TOP = 10e-3

# the kick window stands in for the free ring only this far above the simulator's floor
KICK_FLOOR = 1e-8

# STROBE's source edge after the Q rise. Every margin is read as the buffered STROBE passes half VDD,
# because from then on the integrator holds its steering, whichever side it last steered to.
STROBE_AFTER_Q = 187.5e-9

# the tank's DC level is taken over this stretch before a Q rise, with the tail off
TANK_DC_BEFORE = 15e-9

# resolved stretch of every window, from its Q rise
RESOLVED_FROM = -20e-9
RESOLVED_TO = 75e-9


def trim_code(path):
    """Trim code and its resonance (Hz) that the small-signal deck's search printed in its log."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    found = {}
    for fields in lines:
        if len(fields) == 3 and fields[0] in ("trim_code", "trim_mhz") and fields[1] == "=":
            if fields[0] in found:
                raise MeasureError("%s prints %s twice" % (path, fields[0]))
            try:
                found[fields[0]] = float(fields[2])
            except ValueError:
                raise MeasureError("%s prints %s as %s" % (path, fields[0], fields[2]))
    if set(found) != {"trim_code", "trim_mhz"}:
        raise MeasureError("%s does not print the trim code and its resonance" % path)
    code = found["trim_code"]
    if code != int(code) or not 0 <= code <= 127:
        raise MeasureError("%s prints trim code %g" % (path, code))
    return int(code), found["trim_mhz"] * 1e6


def small_signal(path):
    """Tank resonance, conductance and capacitance at Q off and at every code."""
    table = read_table(path, ["frequency", "codes", "g", "b"])
    result = {}
    for code in range(-1, LAST_CODE + 1):
        rows = table["codes"] == code
        if numpy.count_nonzero(rows) < 3:
            raise MeasureError("%s has no sweep for code %d" % (path, code))
        frequency = table["frequency"][rows]
        conductance = table["g"][rows]
        susceptance = table["b"][rows]
        passing = numpy.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
        if len(passing) == 0:
            raise MeasureError("%s: no resonance at code %d" % (path, code))
        k = passing[0]
        share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
        resonance = frequency[k] + share * (frequency[k + 1] - frequency[k])
        g = conductance[k] + share * (conductance[k + 1] - conductance[k])
        capacitance = (susceptance[k + 1] - susceptance[k]) / (2.0 * math.pi * (frequency[k + 1] - frequency[k])) / 2.0
        if capacitance <= 0:
            raise MeasureError("%s: no capacitive slope at code %d" % (path, code))
        result[code] = {"frequency": resonance, "conductance": g, "rate": -g / (2.0 * capacitance),
                        "capacitance": capacitance}
    return result


def critical_code(sweep):
    """Fractional code at which the net conductance at resonance passes zero, and the last lossy code."""
    conductance = numpy.array([sweep[code]["conductance"] for code in range(LAST_CODE + 1)])
    if conductance[0] <= 0:
        raise MeasureError("the tank is not lossy even at code 0")
    negative = numpy.nonzero(conductance <= 0)[0]
    if len(negative) == 0:
        raise MeasureError("the tank stays lossy up to code 63")
    first = negative[0]
    critical = first - 1 + conductance[first - 1] / (conductance[first - 1] - conductance[first])
    return critical, first - 1


def noise_density(path):
    """Input-referred densities (V^2/Hz at the source) against frequency: total and the 50 ohm's share."""
    table = read_table(path, ["frequency", "total", "source", "gain"])
    if numpy.any(table["gain"] <= 0):
        raise MeasureError("%s holds a zero gain" % path)
    return table["frequency"], table["total"] / table["gain"], table["source"] / table["gain"]


def _turn_on(table, quench):
    return crossing(table["time"], table["qs"], TURN_ON_LEVEL, True, quench, quench + 60e-9)


def _envelope(table, frequency, start, stop):
    return complex_envelope(table["time"], table["vdiff"], frequency, start, stop)


def _linear_end(amplitude):
    """Index of the first period above the linear top, or the length."""
    above = numpy.nonzero(numpy.abs(amplitude) > LINEAR_TOP)[0]
    return above[0] if len(above) else len(amplitude)


def _ratio_on_profile(times, amplitude, profile, settled):
    """A window's start: its amplitude over the profile, on its last linear 3 ns."""
    end = _linear_end(amplitude)
    if end < 3:
        raise MeasureError("the window leaves the linear range at once")
    chosen = numpy.arange(end)
    chosen = chosen[(times[chosen] >= settled) & (times[chosen] >= times[end - 1] - 3e-9)]
    if len(chosen) < 2:
        raise MeasureError("the window has no linear periods after the turn-on")
    ratios = numpy.log(numpy.abs(amplitude[chosen])) - profile.at(times[chosen])
    return math.exp(numpy.mean(ratios)), float(numpy.ptp(ratios))


def resting_level(time, values, quench):
    """Mean of values from TANK_DC_BEFORE before a Q rise to 1 ns before it, while the tail is off."""
    time = numpy.asarray(time)
    resting = (time >= quench - TANK_DC_BEFORE) & (time <= quench - 1e-9)
    if numpy.count_nonzero(resting) < 3:
        raise MeasureError("too few time points before the Q rise at %.4g s for the tank's DC level" % quench)
    return float(numpy.mean(numpy.asarray(values)[resting]))


def core_windows(path, first_q, frequency, decay, off_frequency, carrier_peak, tank_peak, stop_after_q=8e-9):
    """Growth profile, starts, kick and start kernel from the core's five windows at one code."""
    table = read_table(path, ["time", "vdiff", "v(xcore.xdac.qs)", "v(window)", "vcommon"])
    quench = [first_q + QUENCH_PERIOD * window for window in range(5)]
    tank_dc = resting_level(table["time"], table["vcommon"], quench[3])
    table = {"time": table["time"], "vdiff": table["vdiff"], "qs": table["v(xcore.xdac.qs)"]}
    fine = max(longest_step(table["time"], quench[window] + RESOLVED_FROM, quench[window] + RESOLVED_TO)
               for window in range(1, 5))
    turn_on = {window: _turn_on(table, quench[window]) for window in range(1, 5)}

    # free ring after its carrier stops, relative to tref
    ring_time, ring = _envelope(table, frequency, quench[4] + stop_after_q + 1e-9, quench[4] + 88e-9)
    ring_window_time, ring_window = _envelope(table, frequency, quench[4] - 15e-9, quench[4] + 88e-9)
    ring_time = ring_time - turn_on[4]
    ring_end = _linear_end(ring)
    if ring_end < 6:
        raise MeasureError("the free ring leaves the linear range within six periods")
    if ring_time[0] >= 0 or ring_time[ring_end - 1] <= 0:
        raise MeasureError("the free ring's linear stretch does not cover tref")
    log_ring = numpy.log(numpy.abs(ring[:ring_end]))
    phase_ring = numpy.unwrap(numpy.angle(ring[:ring_end]))
    ring_time = ring_time[:ring_end]
    at_turn_on = numpy.interp(0.0, ring_time, log_ring)
    phase_at_turn_on = numpy.interp(0.0, ring_time, phase_ring)

    # kick window, spliced on where the free ring leaves its linear range
    kick_time, kick = _envelope(table, frequency, quench[3] - 15e-9, quench[3] + 88e-9)
    kick_time = kick_time - turn_on[3]
    log_kick = numpy.log(numpy.abs(kick))
    overlap = (kick_time >= ring_time[-1] - 3e-9) & (kick_time <= ring_time[-1])
    if numpy.count_nonzero(overlap) < 2 or numpy.any(numpy.abs(kick[overlap]) < KICK_FLOOR):
        raise MeasureError("the kick window is below %g V where the free ring is spliced to it" % KICK_FLOOR)
    splice = log_kick[overlap] - numpy.interp(kick_time[overlap], ring_time, log_ring)
    offset = float(numpy.mean(splice))
    later = (kick_time > ring_time[-1]) & (numpy.abs(kick) <= LINEAR_TOP)
    kick_end = numpy.nonzero(later)[0]
    if len(kick_end) < 4:
        raise MeasureError("the kick window has too few linear periods past the free ring")
    steady = kick_end[numpy.abs(kick[kick_end]) >= LINEAR_TOP / 30.0]
    if len(steady) < 3:
        raise MeasureError("the kick window has too few periods to fit the growth rate")
    rate, _ = exponential_fit(kick_time[steady], numpy.abs(kick[steady]))
    times = numpy.concatenate([ring_time, kick_time[kick_end]])
    nepers = numpy.concatenate([log_ring, log_kick[kick_end] - offset]) - at_turn_on
    profile = GrowthProfile(times, nepers, rate, decay)
    kick_start = math.exp(offset + at_turn_on)

    # carrier windows, once the tail has settled into the free ring's growth
    settled = ring_time[0]
    signal_time, signal = _envelope(table, frequency, quench[1] - 15e-9, quench[1] + 88e-9)
    signal_start, signal_spread = _ratio_on_profile(signal_time - turn_on[1], signal, profile, settled)
    tank_time, tank = _envelope(table, frequency, quench[2] - 15e-9, quench[2] + 88e-9)
    tank_start, tank_spread = _ratio_on_profile(tank_time - turn_on[2], tank, profile, settled)

    # start kernel h(tau) = exp(-(phi + j theta)), extended back by the passive tank
    kernel_step = 0.05e-9
    early = numpy.arange(ring_time[0] - 40e-9, ring_time[0], kernel_step)
    late = numpy.arange(ring_time[0], ring_time[-1], kernel_step)
    log_late = numpy.interp(late, ring_time, log_ring) - at_turn_on
    phase_late = numpy.interp(late, ring_time, phase_ring) - phase_at_turn_on
    detune = 2.0 * math.pi * (off_frequency - frequency)
    log_early = log_ring[0] - at_turn_on + decay * (ring_time[0] - early)
    phase_early = phase_ring[0] - phase_at_turn_on - detune * (ring_time[0] - early)
    kernel_time = numpy.concatenate([early, late])
    kernel = numpy.exp(-(numpy.concatenate([log_early, log_late]) + 1j * numpy.concatenate([phase_early, phase_late])))

    # the envelope of the -70 dBm window through Q's fall, and the kick window, after the Q rise
    decay_time, decay_envelope = _envelope(table, frequency, quench[1] + 118.5e-9, quench[1] + 163e-9)
    return {
        "turn_on": turn_on[3] - quench[3],
        "turn_on_spread": max(turn_on[w] - quench[w] for w in turn_on) - min(turn_on[w] - quench[w] for w in turn_on),
        "profile": profile,
        "rate": rate,
        "kick": kick_start,
        "signal_start": signal_start / carrier_peak,
        "signal_spread": signal_spread,
        "tank_start": tank_start / tank_peak,
        "tank_spread": tank_spread,
        "splice_spread": float(numpy.ptp(splice)),
        "kernel_time": kernel_time,
        "kernel": kernel,
        "fine_step": fine,
        "tank_dc": tank_dc,
        "signal_envelope": (numpy.concatenate([signal_time, decay_time]) - quench[1],
                            numpy.abs(numpy.concatenate([signal, decay_envelope]))),
        "signal_relative": (signal_time - turn_on[1], numpy.abs(signal)),
        "windows": {
            "signal": (signal_time - quench[1], numpy.abs(signal), turn_on[1] - quench[1]),
            "tank": (tank_time - quench[2], numpy.abs(tank), turn_on[2] - quench[2]),
            "kick": (kick_time + turn_on[3] - quench[3], numpy.abs(kick), turn_on[3] - quench[3]),
            "ring": (ring_window_time - quench[4], numpy.abs(ring_window), turn_on[4] - quench[4]),
        },
    }


def first_passing(times, amplitude, level, after=None):
    """Time at which an envelope first rises through level (after a given time), interpolated in log amplitude."""
    times = numpy.asarray(times)
    amplitude = numpy.asarray(amplitude)
    rising = (amplitude[1:] >= level) & (amplitude[:-1] < level)
    if after is not None:
        rising &= times[1:] >= after
    above = numpy.nonzero(rising)[0] + 1
    if len(above) == 0:
        raise MeasureError("the envelope does not rise through %g V" % level)
    k = above[0]
    share = math.log(level / amplitude[k - 1]) / math.log(amplitude[k] / amplitude[k - 1])
    return times[k - 1] + share * (times[k] - times[k - 1])


def saturated_envelope(times, amplitude, quench_high=125e-9):
    """The real envelope held at its peak before the peak, for the synthetic tank's top."""
    times = numpy.asarray(times)
    amplitude = numpy.asarray(amplitude)
    within = numpy.nonzero(times < quench_high)[0]
    if len(within) == 0:
        raise MeasureError("no envelope while Q is high")
    peak = within[numpy.argmax(amplitude[within])]
    if amplitude[peak] < 5 * LINEAR_TOP:
        raise MeasureError("the -70 dBm window never saturates (peak %.3g V)" % amplitude[peak])
    held = amplitude.copy()
    held[:peak] = amplitude[peak]
    return times, held


def baseband(path, cases, first_q):
    """Firing time and margin as STROBE rises for each synthetic envelope case."""
    table = read_table(path, ["case", "fired", "intp", "intn"])
    if len(table["case"]) != len(cases) or numpy.any(table["case"] != numpy.arange(len(cases))):
        raise MeasureError("%s does not hold one row for each of the %d cases" % (path, len(cases)))
    rows = []
    for index, case in enumerate(cases):
        fired = table["fired"][index]
        if fired <= first_q:
            raise MeasureError("the level detector did not fire in case %d" % index)
        row = dict(case)
        row.update({"fired": fired - first_q, "margin": table["intp"][index] - table["intn"][index]})
        rows.append(row)
    return rows


def fired_times(path, names, first_q):
    """Firing time after the Q rise (None where the detector never fired) and margin, per named case."""
    table = read_table(path, ["case", "fired", "intp", "intn"])
    if len(table["case"]) != len(names) or numpy.any(table["case"] != numpy.arange(len(names))):
        raise MeasureError("%s does not hold one row for each of the %d cases" % (path, len(names)))
    result = {}
    for index, name in enumerate(names):
        fired = table["fired"][index]
        result[name] = {"fired": fired - first_q if fired > first_q else None,
                        "margin": table["intp"][index] - table["intn"][index]}
    return result


def detector(rows, level):
    """Tank amplitude that the detector answers and its delay, from one crossing at several growth rates.

    An envelope level * exp(rate * (t - cross)) fires at cross + ln(V_det / level) / rate + delay.
    """
    if len(rows) < 3 or len(set(row["cross"] for row in rows)) != 1:
        raise MeasureError("the detector needs three growth rates at one crossing time")
    inverse = numpy.array([1.0 / row["rate"] for row in rows])
    late = numpy.array([row["fired"] - row["cross"] for row in rows])
    if numpy.ptp(inverse) <= 0:
        raise MeasureError("the detector needs distinct growth rates")
    nepers, delay = numpy.polyfit(inverse, late, 1)
    residual = float(numpy.max(numpy.abs(late - (nepers * inverse + delay))))
    return level * math.exp(nepers), delay, residual


def accumulator(fired, margins):
    """Margin per second of trigger time and the trigger time at the comparator's zero."""
    fired = numpy.asarray(fired, dtype=float)
    margins = numpy.asarray(margins, dtype=float)
    if len(fired) < 3 or numpy.ptp(fired) < 5e-9:
        raise MeasureError("the accumulator needs three firing times at least 5 ns apart")
    slope, intercept = numpy.polyfit(fired, margins, 1)
    if slope >= 0:
        raise MeasureError("the margin does not fall as the trigger comes later")
    gain = -slope
    residual = float(numpy.max(numpy.abs(margins - (slope * fired + intercept))))
    return gain, intercept / gain, residual


def comparator_switching(path, instances, vdd):
    """Switching point of every comparator instance, as a margin (V) and as a trigger time (s).

    Each window gives an instance's trigger time, its measured margin and its decision. Sorted by
    margin the decisions must go from 0 to 1 exactly once, and the switching point lies halfway
    between the last 0 and the first 1, in margin and in trigger time alike. Every window's trigger
    time and margin are kept, one row an instance.
    """
    columns = ["window"] + ["%s%d" % (kind, index) for index in range(instances) for kind in ("m", "d", "c")]
    table = read_table(path, columns)
    if len(table["window"]) < 8:
        raise MeasureError("%s holds %d windows, too few for a switching point" % (path, len(table["window"])))
    margin, trigger = [], []
    for index in range(instances):
        margins = table["m%d" % index]
        crosses = table["c%d" % index]
        order = numpy.argsort(margins)
        decisions = (table["d%d" % index][order] > 0.5 * vdd).astype(int)
        changes = numpy.nonzero(numpy.diff(decisions))[0]
        if len(changes) != 1 or decisions[0] != 0 or decisions[-1] != 1:
            raise MeasureError("comparator %d does not switch exactly once from 0 to 1 as its margin rises" % index)
        below, above = order[changes[0]], order[changes[0] + 1]
        margin.append(0.5 * (margins[below] + margins[above]))
        trigger.append(0.5 * (crosses[below] + crosses[above]))
    return {"margin": numpy.array(margin), "trigger": numpy.array(trigger),
            "margins": numpy.array([table["m%d" % index] for index in range(instances)]),
            "crosses": numpy.array([table["c%d" % index] for index in range(instances)])}


def comparator_offsets(path, instances, vdd):
    """Margin as STROBE rises at which every comparator instance switches (V)."""
    return comparator_switching(path, instances, vdd)["margin"]


def calm_shift(low, high):
    """Shift of every instance's zero with CALM high, in margin with CALM low (V).

    low and high are comparator_switching results of the same instances. CALM's charge is the
    margin that CALM adds at equal trigger times, from the windows that both runs share (the two
    that open the bisection). The zero moves by that charge plus any change in the switching point
    itself, and a zero that moves later in trigger time gives a positive shift.
    """
    if low["margins"].shape[0] != high["margins"].shape[0]:
        raise MeasureError("CALM low and high hold %d and %d comparators"
                           % (low["margins"].shape[0], high["margins"].shape[0]))
    shifts = []
    for index in range(low["margins"].shape[0]):
        charge = []
        for cross, margin in zip(low["crosses"][index], low["margins"][index]):
            same = numpy.isclose(high["crosses"][index], cross, rtol=1e-9, atol=0.0)
            if numpy.any(same):
                charge.append(high["margins"][index][same][0] - margin)
        if not charge:
            raise MeasureError("comparator %d shares no trigger time between CALM low and high" % index)
        shifts.append(float(numpy.mean(charge)) + low["margin"][index] - high["margin"][index])
    return numpy.array(shifts)


def dac_unit_sigma(path, instances):
    """Relative sigma of one DAC unit, from each instance's bit currents over its full scale."""
    columns = ["code"] + ["i%d" % index for index in range(instances)]
    table = read_table(path, columns)
    codes = list(table["code"].astype(int))
    needed = [0, 1, 2, 4, 8, 16, 32, 63]
    if codes != needed:
        raise MeasureError("%s holds codes %s, not %s" % (path, codes, needed))
    current = numpy.array([table["i%d" % index] for index in range(instances)])
    current = numpy.abs(current)
    if numpy.any(current[:, 7] <= current[:, 0]):
        raise MeasureError("a DAC instance's full scale is not above its base")
    full = current[:, 7]
    estimates = []
    units = 63 + 4
    shares = {4: current[:, 0]}
    for bit in range(6):
        shares[1 << bit] = current[:, bit + 1] - current[:, 0]
    for count, share in shares.items():
        ratio = share / full
        deviation = ratio / numpy.mean(ratio) - 1.0
        estimates.append(numpy.var(deviation, ddof=1) / (1.0 / count - 1.0 / units))
    return math.sqrt(numpy.mean(estimates)), numpy.mean(current[:, 1] - current[:, 0])


def transistor(path, first_q, half):
    """Margins as STROBE rises, firing times and the longest resolved step of the three windows."""
    table = read_table(path, ["time", "v(intp)", "v(intn)", "v(xint.trig)", "v(window)", "v(strobe)"])
    time = table["time"]
    result = {"margin": [], "fired": [], "fine_step": 0.0}
    for window in range(1, 4):
        quench = first_q + QUENCH_PERIOD * window
        if time[-1] < quench + STROBE_AFTER_Q:
            raise MeasureError("the transistor run ends before window %d's strobe" % window)
        sample = crossing(time, table["v(strobe)"], half, True, quench + STROBE_AFTER_Q - 1e-9,
                          quench + STROBE_AFTER_Q + 2e-9)
        result["margin"].append(float(numpy.interp(sample, time, table["v(intp)"])
                                      - numpy.interp(sample, time, table["v(intn)"])))
        try:
            result["fired"].append(crossing(time, table["v(xint.trig)"], half, True, quench, quench + 125e-9) - quench)
        except MeasureError:
            result["fired"].append(None)
        result["fine_step"] = max(result["fine_step"],
                                  longest_step(time, quench + RESOLVED_FROM, quench + RESOLVED_TO))
    margin = result["margin"]
    result["step"] = 0.5 * (margin[1] + margin[2]) - margin[0]
    return result
