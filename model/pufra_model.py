"""Pufra's receiver model: window decisions, bit errors and the calibration search.

Every quench window starts the oscillator from a start amplitude V0, the
vector sum of what the signal, the noise and the turn-on kick put into the
tank, referred to the turn-on reference tref (the DAC's QS node at 0.65 V).
The tank then grows along its growth profile phi(t), in nepers since tref,
which settles to the growth rate b once the tail has turned on. It leaves its
linear range V_lin (10 mV) at

    t_lin = tref + phi^-1(ln(V_lin / V0)),    in steady growth   t_lin = t_b + ln(V_lin / V0) / b,

and the integrator's level detector fires a trigger delay d later, once the
pair's compression has taken the tank to the detector's level (about 250 mV
of tank amplitude at tt). d depends on when the tank leaves its linear range,
because the saturated amplitude is still moving then, so it is measured in
several windows at each code and followed linearly in between:

    T = t_lin + d(t_lin).

The accumulator turns the trigger time into a margin at the strobe,

    M = G * (T_zero - T),

with G the margin per ns of trigger time and T_zero the trigger time at which
the margin is zero, both measured at each code. M is read as STROBE rises,
when the integrator's hold freezes its steering, and the comparator decides 1
when M exceeds its switching point. The decision kicks back onto the
integrating capacitors, so that point lies a few mV from zero, and the model's
threshold is taken there.

Noise windows start from a Rayleigh amplitude (Rician around the kick), and
signal windows from a Rician amplitude around S * A, where S is the start per
volt of available source amplitude A (the open-circuit peak of the 50 ohm
source, 200 uV at -70 dBm). The mean square noise start is
2 * integral(S_e(f) * |H(f)|^2 df), with S_e the input-referred density from
.noise and H(f) the start per volt of a carrier at f, which the bench builds
from the free-running tank's growth and phase.

The accumulated-output step is the mean margin INTP - INTN at the strobe in
-70 dBm windows minus that in windows without the carrier, with the source
noise off. The quiet windows then start from the turn-on kick K alone, and
the -70 dBm windows from the carrier and the kick in both of the carrier's
phases against it, so

    step = M(T(S*A + K)) / 2 + M(T(S*A - K)) / 2 - M(T(K)).

The transistor deck of the model bench measures the same step on the core
and baseband blocks together.

The calibration mirrors rtl/pufra_cal.sv: trial code 32, eight decisions of
1, 1, 1, 1, 3, 3, 3 and 1 windows, the three-window ones crossed by a majority,
steps of 16, 8, 4, 2, 2 and 1 both ways, then two steps of 1 down only, the
result R the code after the last step, and a back-off of (R - 4) >> 4 clamped
to 14..58. During the search CALM adds a fixed margin on the integrator, so a
search window decides 1 once M exceeds the switching point less that shift.
Bits are four windows voted as the slicer does: three or four ones give 1,
and a tie of two is decided by the third window.
"""
import math

import numpy

QUENCH_PERIOD = 500e-9
SOURCE_RESISTANCE = 50.0
BOLTZMANN = 1.380649e-23

# calibration search: windows, ones needed, step up, step down of each decision
FIRST_TRIAL = 32
SEARCH = ((1, 1, 16, 16), (1, 1, 8, 8), (1, 1, 4, 4), (1, 1, 2, 2),
          (3, 2, 2, 2), (3, 2, 1, 1), (3, 2, 0, 1), (1, 1, 0, 1))
LAST_CODE = 63
BACKOFF_BASE = -12
BACKOFF_SHIFT = 4
CODE_MIN = 14
CODE_MAX = 58

# tail current of code 0 in LSBs (90 uA over 22 uA)
TAIL_BASE = 4

# a calibration passes when its code gives fewer than these windows wrong
FALSE_LIMIT = 0.01
MISS_LIMIT = 0.01


class ModelError(Exception):
    pass


def dbm_to_peak(dbm, resistance=SOURCE_RESISTANCE):
    """Open-circuit peak of a source whose available power is dbm."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))


def source_density(temperature_c, resistance=SOURCE_RESISTANCE):
    """Open-circuit thermal noise of the source, V^2/Hz."""
    return 4.0 * BOLTZMANN * (temperature_c + 273.15) * resistance


# start statistics

def _scaled_bessel_i0(x):
    """I0(x) * exp(-x) for x >= 0."""
    x = numpy.asarray(x, dtype=float)
    small = x < 500.0
    result = numpy.empty_like(x)
    result[small] = numpy.i0(x[small]) * numpy.exp(-x[small])
    large = x[~small]
    result[~small] = (1.0 + 1.0 / (8.0 * large) + 9.0 / (128.0 * large ** 2)) / numpy.sqrt(2.0 * math.pi * large)
    return result


def _rician_density(x, nu, sigma):
    """Density of |nu + n| with n complex Gaussian of sigma per quadrature."""
    scale = sigma ** 2
    return x / scale * numpy.exp(-(x - nu) ** 2 / (2.0 * scale)) * _scaled_bessel_i0(x * nu / scale)


_NODES, _WEIGHTS = numpy.polynomial.legendre.leggauss(96)


def _integrate(bottom, top, nu, sigma):
    """Rician density integrated from bottom to top by Gauss-Legendre, along the last axis."""
    middle = 0.5 * (top + bottom)
    half = 0.5 * (top - bottom)
    x = middle[..., None] + half[..., None] * _NODES
    return half * numpy.sum(_WEIGHTS * _rician_density(x, nu[..., None], sigma[..., None]), axis=-1)


def _broadcast(nu, sigma, level):
    nu, sigma, level = numpy.broadcast_arrays(*(numpy.asarray(value, dtype=float) for value in (nu, sigma, level)))
    if numpy.any(sigma <= 0):
        raise ModelError("the noise start must be positive")
    return nu, sigma, level


def rician_exceed(nu, sigma, level):
    """P(|nu + n| > level), n complex Gaussian with sigma per quadrature."""
    nu, sigma, level = _broadcast(nu, sigma, level)
    low = numpy.maximum(level, 0.0)
    top = numpy.maximum(low, nu) + 12.0 * sigma
    split = numpy.clip(nu, low, top)
    total = _integrate(low, split, nu, sigma) + _integrate(split, top, nu, sigma)
    return numpy.clip(total, 0.0, 1.0)


def rician_below(nu, sigma, level):
    """P(|nu + n| < level)."""
    nu, sigma, level = _broadcast(nu, sigma, level)
    high = numpy.maximum(level, 0.0)
    bottom = numpy.minimum(high, numpy.maximum(0.0, nu - 12.0 * sigma))
    split = numpy.clip(nu, bottom, high)
    total = _integrate(bottom, split, nu, sigma) + _integrate(split, high, nu, sigma)
    return numpy.clip(total, 0.0, 1.0)


# growth and trigger time

class GrowthProfile:
    """Tank growth in nepers since tref, measured on a grid of times after tref.

    Before the grid the tank decays at the tank decay rate, after it it grows
    at the growth rate b.
    """

    def __init__(self, time, nepers, rate, decay):
        time = numpy.asarray(time, dtype=float)
        nepers = numpy.asarray(nepers, dtype=float)
        if len(time) < 3 or len(time) != len(nepers) or numpy.any(numpy.diff(time) <= 0):
            raise ModelError("a growth profile needs three or more increasing times")
        if rate <= 0 or decay <= 0:
            raise ModelError("growth rate and tank decay must be positive")
        self.time = time
        self.nepers = nepers
        self.rate = float(rate)
        self.decay = float(decay)

    def at(self, time):
        time = numpy.asarray(time, dtype=float)
        inside = numpy.interp(time, self.time, self.nepers)
        before = self.nepers[0] + self.decay * (self.time[0] - time)
        after = self.nepers[-1] + self.rate * (time - self.time[-1])
        return numpy.where(time < self.time[0], before, numpy.where(time > self.time[-1], after, inside))

    def time_for(self, nepers):
        """Earliest time after the profile's minimum at which it reaches nepers."""
        nepers = numpy.asarray(nepers, dtype=float)
        lowest = int(numpy.argmin(self.nepers))
        time = self.time[lowest:]
        rising = numpy.maximum.accumulate(self.nepers[lowest:])
        inside = numpy.interp(nepers, rising, time)
        after = self.time[-1] + (nepers - rising[-1]) / self.rate
        return numpy.where(nepers > rising[-1], after, numpy.where(nepers < rising[0], time[0], inside))


def trigger_time(start, level, profile, turn_on):
    """Time after the Q edge at which a start amplitude (V at tref = turn_on) grows to level."""
    return turn_on + profile.time_for(numpy.log(level / numpy.asarray(start, dtype=float)))


def margin(trigger, gain, zero_time):
    """Margin INTP - INTN at the strobe (V) for a trigger time (s after the Q edge)."""
    return gain * (zero_time - numpy.asarray(trigger))


# bits

def vote_one(windows):
    """The slicer's vote on four window decisions in time order (1 or 0 each).

    Three or four ones give 1, and a tie of two is decided by the third window.
    """
    ones = sum(windows)
    if ones >= 3:
        return 1
    if ones == 2:
        return 1 if windows[2] else 0
    return 0


def vote_one_probability(p):
    """Probability that a bit of four independent windows, each 1 with p, is voted 1.

    A tie counts when the third window is one of its two ones, and the other one
    can be any of the other three windows.
    """
    q = 1.0 - p
    return p ** 4 + 4.0 * p ** 3 * q + 3.0 * p ** 2 * q ** 2


def bit_error_rate(p_hit, p_false):
    """Equal ones and zeros: a one lost by the vote or a zero voted 1."""
    return 0.5 * (1.0 - vote_one_probability(p_hit)) + 0.5 * vote_one_probability(p_false)


# calibration search

def back_off(landing, shift=BACKOFF_SHIFT, base=BACKOFF_BASE):
    """Final code and CALERR for the search's result R."""
    lowered = landing - (max(landing + base + (1 << (shift - 1)), 0) >> shift)
    error = landing in (0, LAST_CODE) or lowered < 0
    final = min(max(lowered, CODE_MIN), CODE_MAX)
    if final != lowered:
        error = True
    return final, error


def decision_probability(p_window, count, needed=1):
    """A decision of count windows is crossed when at least needed of them decided 1."""
    return sum(math.comb(count, ones) * p_window ** ones * (1.0 - p_window) ** (count - ones)
               for ones in range(needed, count + 1))


def landing_distribution(p_cross, search=SEARCH, first=FIRST_TRIAL):
    """Exact distribution of R, p_cross(code) per window."""
    states = {first: 1.0}
    for count, needed, up, down in search:
        following = {}
        for trial, weight in states.items():
            p = decision_probability(p_cross(trial), count, needed)
            for landed, share in ((max(trial - down, 0), p), (min(trial + up, LAST_CODE), 1.0 - p)):
                if share > 0.0:
                    following[landed] = following.get(landed, 0.0) + weight * share
        states = following
    return states


def median_code(distribution):
    codes = sorted(distribution)
    total = 0.0
    for code in codes:
        total += distribution[code]
        if total >= 0.5:
            return code
    raise ModelError("an empty landing distribution")


def sampled_search(p_cross, draws, rng, search=SEARCH, first=FIRST_TRIAL):
    """R for every draw, p_cross(codes) giving each draw's window probability at its trial."""
    trial = numpy.full(draws, first, dtype=int)
    for count, needed, up, down in search:
        p = p_cross(trial)
        ones = numpy.sum(rng.random((count, draws)) < p, axis=0)
        trial = numpy.where(ones >= needed, numpy.maximum(trial - down, 0), numpy.minimum(trial + up, LAST_CODE))
    return trial


def sampled_back_off(landing, shift=BACKOFF_SHIFT, base=BACKOFF_BASE):
    landing = numpy.asarray(landing)
    lowered = landing - (numpy.maximum(landing + base + (1 << (shift - 1)), 0) >> shift)
    final = numpy.clip(lowered, CODE_MIN, CODE_MAX)
    error = (landing == 0) | (landing == LAST_CODE) | (lowered < 0) | (final != lowered)
    return final, error


# the receiver at one corner

# Windows that leave the linear range closer together than this are averaged into one point, because
# their trigger delays differ by the measurement's own scatter (about 0.1 ns), which over a shorter
# spacing would read as a delay falling faster than time passes.
MERGE_ARRIVAL = 0.5e-9


def _merge_close(arrival, delay):
    """Sorted arrival times and their delays, with runs closer than MERGE_ARRIVAL averaged."""
    groups = [[0]]
    for index in range(1, len(arrival)):
        if arrival[index] - arrival[groups[-1][0]] < MERGE_ARRIVAL:
            groups[-1].append(index)
        else:
            groups.append([index])
    return (numpy.array([numpy.mean(arrival[group]) for group in groups]),
            numpy.array([numpy.mean(delay[group]) for group in groups]))


class CodeTerms:
    """Terms measured at one tail code.

    The tank grows along its profile to the top of its linear range,
    linear_top, and the integrator's detector fires a trigger delay later,
    once the pair's compression has taken the tank to the detector's level.
    The trigger delay is measured in windows that leave the linear range at
    different times (arrival, after tref) and followed linearly in between.
    """

    def __init__(self, code, small_signal_rate, turn_on, profile, signal_start, tank_start, kick,
                 noise_start_source, noise_start_total, linear_top, arrival, trigger_delay, accumulator_gain,
                 zero_time):
        order = numpy.argsort(arrival)
        self.code = code
        self.small_signal_rate = small_signal_rate
        self.turn_on = turn_on
        self.profile = profile
        self.signal_start = signal_start
        self.tank_start = tank_start
        self.kick = kick
        self.noise_start_source = noise_start_source
        self.noise_start_total = noise_start_total
        self.linear_top = linear_top
        self.arrival, self.trigger_delay = _merge_close(numpy.asarray(arrival, dtype=float)[order],
                                                        numpy.asarray(trigger_delay, dtype=float)[order])
        self.accumulator_gain = accumulator_gain
        self.zero_time = zero_time
        if len(self.arrival) < 2 or numpy.any(numpy.diff(self.arrival) <= 0):
            raise ModelError("the trigger delay needs two windows arriving at different times")

    def leave_linear(self, start):
        """Time after tref at which a start amplitude leaves the linear range."""
        return trigger_time(start, self.linear_top, self.profile, 0.0)

    def delay_after(self, arrival):
        return numpy.interp(arrival, self.arrival, self.trigger_delay)

    def trigger(self, start):
        """Trigger time after the Q edge."""
        arrival = self.leave_linear(start)
        return self.turn_on + arrival + self.delay_after(arrival)

    def threshold_start(self, zero_time):
        """Start amplitude that triggers exactly at zero_time."""
        arrival = self._arrival_for(zero_time)
        return self.linear_top * numpy.exp(-self.profile.at(arrival))

    def _arrival_for(self, trigger):
        grid = numpy.linspace(self.profile.time[0], self.profile.time[-1] + 100e-9, 4001)
        reached = grid + self.delay_after(grid) + self.turn_on
        if numpy.any(numpy.diff(reached) <= 0):
            raise ModelError("the trigger delay falls faster than time passes at code %s" % self.code)
        return numpy.interp(trigger, reached, grid)

    def rate_at(self, time):
        """Change of log threshold start with the zero time (1/s)."""
        step = 0.05e-9
        return float(numpy.log(self.threshold_start(time - step) / self.threshold_start(time + step)) / (2 * step))


class Receiver:
    """The model at one corner: the terms at the measured codes, interpolated between them.

    Between measured codes the terms follow the small-signal growth rate of
    the range sweep (b against code), so the DAC's code-to-current map and its
    mismatch enter through that rate.
    """

    def __init__(self, terms, small_signal_rate, comparator_offset=0.0, comparator_sigma=0.0, unit_sigma=0.0,
                 carrier_peak=dbm_to_peak(-70.0), silent_rate=0.0, calm_shift=0.0, calm_sigma=0.0):
        if len(terms) < 2:
            raise ModelError("the model needs terms at two codes or more")
        self.terms = sorted(terms, key=lambda item: item.small_signal_rate)
        self.small_signal_rate = numpy.asarray(small_signal_rate, dtype=float)
        if len(self.small_signal_rate) != LAST_CODE + 1:
            raise ModelError("the small-signal growth rate is needed at all 64 codes")
        self.comparator_offset = comparator_offset
        self.comparator_sigma = comparator_sigma
        self.unit_sigma = unit_sigma
        self.carrier_peak = carrier_peak
        self.silent_rate = max(silent_rate, 0.0)
        self.calm_shift = calm_shift
        self.calm_sigma = calm_sigma
        self.shift = 0.0
        rates = [item.small_signal_rate for item in self.terms]
        if numpy.any(numpy.diff(rates) <= 0):
            raise ModelError("the measured codes need distinct small-signal growth rates")
        self._rates = numpy.array(rates)

        # The threshold is taken at the comparator's mean switching point and followed linearly
        # in the margin from there, so a draw's own offset moves it by the difference.
        # CALM's margin moves the switching point later by its own trigger time at each code.
        self._threshold, self._threshold_slope = {}, {}
        for calm, extra in ((False, 0.0), (True, calm_shift)):
            switching = [item.zero_time - (comparator_offset - extra) / item.accumulator_gain for item in self.terms]
            self._threshold[calm] = numpy.log([item.threshold_start(time)
                                               for item, time in zip(self.terms, switching)])
            self._threshold_slope[calm] = numpy.array([item.rate_at(time) / item.accumulator_gain
                                                       for item, time in zip(self.terms, switching)])
        self._kick = numpy.log([item.kick for item in self.terms])
        self._signal = numpy.log([item.signal_start for item in self.terms])
        self._noise = {"source": numpy.log([item.noise_start_source for item in self.terms]),
                       "total": numpy.log([item.noise_start_total for item in self.terms])}

    def rate(self, code):
        """Small-signal growth rate at a code, fractional codes in between and straight on past the ends."""
        code = numpy.asarray(code, dtype=float) + self.shift
        rates = self.small_signal_rate
        inside = numpy.interp(code, numpy.arange(LAST_CODE + 1), rates)
        low = rates[0] + (rates[1] - rates[0]) * code
        high = rates[-1] + (rates[-1] - rates[-2]) * (code - LAST_CODE)
        return numpy.where(code < 0, low, numpy.where(code > LAST_CODE, high, inside))

    def _follow(self, values, rate):
        """Linear in the small-signal growth rate, extended from the outer pairs."""
        rates = self._rates
        inside = numpy.interp(rate, rates, values)
        low = values[0] + (values[1] - values[0]) * (rate - rates[0]) / (rates[1] - rates[0])
        high = values[-1] + (values[-1] - values[-2]) * (rate - rates[-1]) / (rates[-1] - rates[-2])
        return numpy.where(rate < rates[0], low, numpy.where(rate > rates[-1], high, inside))

    def window_terms(self, code, offset=None, noise="source", calm=False):
        """Threshold start, kick, signal start and noise start (V) at a code and comparator offset.

        The offset is the margin as STROBE rises at which the comparator switches, its
        mean unless given. With calm the search's shift is taken off it, and a given offset is
        then the draw's own switching point less its own shift.
        """
        reference = self.comparator_offset - (self.calm_shift if calm else 0.0)
        offset = reference if offset is None else offset
        rate = self.rate(code)
        growing = rate > self.silent_rate
        threshold = numpy.exp(self._follow(self._threshold[calm], rate)
                              + self._follow(self._threshold_slope[calm], rate) * (numpy.asarray(offset) - reference))
        threshold = numpy.where(growing, threshold, numpy.inf)
        kick = numpy.exp(self._follow(self._kick, rate))
        signal = numpy.exp(self._follow(self._signal, rate))
        noise_start = numpy.exp(self._follow(self._noise[noise], rate))
        return threshold, kick, signal, noise_start

    def _start_terms(self, code, peak, offset, noise, calm=False):
        """Threshold (0 where no window can fire), start amplitude around which the noise spreads, and the
        noise's sigma per quadrature."""
        threshold, kick, signal, noise_start = self.window_terms(code, offset, noise, calm)
        finite = numpy.isfinite(threshold)
        level = numpy.where(finite, threshold, 0.0)
        carrier = numpy.sqrt((signal * peak) ** 2 + kick ** 2)
        return finite, level, carrier, noise_start / math.sqrt(2.0)

    def false_probability(self, code, offset=None, noise="source", calm=False):
        """A window without signal decides 1: Rician around the kick."""
        finite, level, kick, sigma = self._start_terms(code, 0.0, offset, noise, calm)
        return numpy.where(finite, rician_exceed(kick, sigma, level), 0.0)

    def hit_probability(self, code, peak, offset=None, noise="source"):
        """A window with a carrier of this open-circuit peak decides 1."""
        finite, level, carrier, sigma = self._start_terms(code, peak, offset, noise)
        return numpy.where(finite, rician_exceed(carrier, sigma, level), 0.0)

    def miss_probability(self, code, peak, offset=None, noise="source"):
        """The same window decides 0, taken from the lower tail so that small misses keep their precision."""
        finite, level, carrier, sigma = self._start_terms(code, peak, offset, noise)
        return numpy.where(finite, rician_below(carrier, sigma, level), 1.0)

    def margins(self, code, peak=0.0, quantiles=(0.1, 0.5, 0.9), noise="source", draws=20000, seed=20261220):
        """Quantiles of the margin as STROBE rises (V) in windows at a code, from drawn starts.

        A start V0 is turned into the margin at which the threshold would be exactly V0, along the
        threshold's slope in the margin, so the figures hold near the comparator's switching point.
        """
        threshold, kick, signal, noise_start = self.window_terms(code, noise=noise)
        if not numpy.isfinite(threshold):
            raise ModelError("no window fires at code %s" % code)
        rng = numpy.random.default_rng(seed)
        carrier = math.sqrt((float(signal) * peak) ** 2 + float(kick) ** 2)
        spread = float(noise_start) / math.sqrt(2.0)
        start = numpy.abs(carrier + spread * (rng.standard_normal(draws) + 1j * rng.standard_normal(draws)))
        slope = float(self._follow(self._threshold_slope[False], self.rate(code)))
        drawn = self.comparator_offset + numpy.log(start / float(threshold)) / slope
        return numpy.quantile(drawn, quantiles)

    def calibration(self, noise="source", search=SEARCH):
        """Exact landing distribution with CALM's mean shift and no mismatch, and the median result."""
        cache = {}

        def p_cross(code):
            if code not in cache:
                cache[code] = float(self.false_probability(code, noise=noise, calm=True))
            return cache[code]

        landing = landing_distribution(p_cross, search)
        median_landing = median_code(landing)
        final, error = back_off(median_landing)
        return landing, median_landing, final, error

    def bit_error_rate(self, code, peak, noise="total"):
        return float(bit_error_rate(self.hit_probability(code, peak, noise=noise),
                                    self.false_probability(code, noise=noise)))

    def sensitivity(self, code, noise="total", target=1e-3, lowest=-120.0, highest=-20.0):
        """Input level (dBm) at which the bit error rate falls to target, or None if it never does."""
        if self.bit_error_rate(code, dbm_to_peak(highest), noise) > target:
            return None
        if self.bit_error_rate(code, dbm_to_peak(lowest), noise) <= target:
            return lowest
        for _ in range(60):
            middle = 0.5 * (lowest + highest)
            if self.bit_error_rate(code, dbm_to_peak(middle), noise) > target:
                lowest = middle
            else:
                highest = middle
        return highest

    def step(self, code, peak=None):
        """Accumulated-output step (V) at a measured code: quiet windows start from the kick alone."""
        peak = self.carrier_peak if peak is None else peak
        matches = [item for item in self.terms if item.code == code]
        if not matches:
            raise ModelError("the step is taken at a measured code, and %s is not one" % code)
        item = matches[0]
        quiet = margin(item.trigger(item.kick), item.accumulator_gain, item.zero_time)
        carrier = 0.5 * (margin(item.trigger(item.signal_start * peak + item.kick), item.accumulator_gain, item.zero_time)
                         + margin(item.trigger(item.signal_start * peak - item.kick), item.accumulator_gain,
                                  item.zero_time))
        return float(carrier - quiet)

    def draw_codes(self, rng, draws):
        """Effective (fractional) code of every code in each draw's DAC."""
        sigma = self.unit_sigma
        base = TAIL_BASE * (1.0 + sigma / math.sqrt(TAIL_BASE) * rng.standard_normal(draws))
        bits = [(1 << bit) * (1.0 + sigma / math.sqrt(1 << bit) * rng.standard_normal(draws)) for bit in range(6)]
        codes = numpy.arange(LAST_CODE + 1)
        current = numpy.tile(base[:, None], (1, LAST_CODE + 1))
        for bit in range(6):
            current += bits[bit][:, None] * ((codes >> bit) & 1)[None, :]
        return current - TAIL_BASE

    def calibration_yield(self, draws=10000, seed=20261220, noise="source", search=SEARCH, level_dbm=-70.0,
                          shift=BACKOFF_SHIFT, base=BACKOFF_BASE):
        """Share of draws whose calibrated code gives under 1 % false and 1 % missed windows.

        Every draw has its own comparator offset, CALM shift, DAC unit mismatch and window noise.
        Returns the yield in percent and every draw's landing code.
        """
        rng = numpy.random.default_rng(seed)
        effective = self.draw_codes(rng, draws)
        offset = self.comparator_offset + self.comparator_sigma * rng.standard_normal(draws)
        calm_offset = offset - (self.calm_shift + self.calm_sigma * rng.standard_normal(draws))
        rows = numpy.arange(draws)

        def p_cross(trial):
            return self.false_probability(effective[rows, trial], calm_offset, noise, calm=True)

        landing = sampled_search(p_cross, draws, rng, search)
        final, error = sampled_back_off(landing, shift, base)
        code = effective[rows, final]
        peak = dbm_to_peak(level_dbm)
        passed = ((self.false_probability(code, offset, noise) < FALSE_LIMIT)
                  & (self.miss_probability(code, peak, offset, noise) < MISS_LIMIT) & ~error)
        return 100.0 * numpy.count_nonzero(passed) / draws, landing


def noise_start_rms(kernel_time, kernel, carrier_offset, signal_start, frequency_offset, density):
    """Root mean square noise start (V) from the start kernel h(tau) and an input density.

    kernel is the complex start that a unit ring injected at kernel_time would
    leave at tref, so a carrier offset df from the fit frequency starts
    g * |integral(h * exp(j 2 pi df tau))|. The gain g is fixed by the start
    signal_start measured for a carrier at carrier_offset, and the density
    (V^2/Hz at the source, one-sided) is given at frequency_offset.
    """
    kernel_time = numpy.asarray(kernel_time, dtype=float)
    kernel = numpy.asarray(kernel, dtype=complex)
    frequency_offset = numpy.asarray(frequency_offset, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if len(kernel_time) < 3 or numpy.any(numpy.diff(kernel_time) <= 0):
        raise ModelError("the start kernel needs increasing times")
    if len(frequency_offset) < 3 or numpy.any(numpy.diff(frequency_offset) <= 0) or numpy.any(density < 0):
        raise ModelError("the noise density needs increasing frequencies and no negative value")

    def response(offset):
        phase = numpy.exp(2j * math.pi * numpy.outer(numpy.atleast_1d(offset), kernel_time))
        return numpy.abs(numpy.trapezoid(kernel[None, :] * phase, kernel_time, axis=1))

    gain = signal_start / response(carrier_offset)[0]
    shape = response(frequency_offset)
    return math.sqrt(2.0 * numpy.trapezoid(density * (gain * shape) ** 2, frequency_offset)), gain, response


# searches that the sizing compares, each with its back-off
SEARCHES = {
    "product": {"search": SEARCH},
    "majority of 3 from the fourth decision, no down-only steps": {
        "search": ((1, 1, 16, 16), (1, 1, 8, 8), (1, 1, 4, 4), (1, 1, 2, 2), (3, 2, 2, 2), (3, 2, 1, 1),
                   (3, 2, 1, 1), (1, 1, 0, 1))},
    "single windows then majorities of 5": {
        "search": ((1, 1, 16, 16), (1, 1, 8, 8), (1, 1, 4, 4), (1, 1, 2, 2), (5, 3, 1, 1), (5, 3, 0, 1))},
    "product, a 32nd back-off": {"search": SEARCH, "shift": 5},
    "product, an 8th back-off": {"search": SEARCH, "shift": 3},
    "product, back-off (R - 2) >> 4": {"search": SEARCH, "base": -10},
    "product, back-off (R - 3) >> 4": {"search": SEARCH, "base": -11},
    "product, back-off (R - 5) >> 4": {"search": SEARCH, "base": -13},
}


def search_windows(search):
    return sum(count for count, _, _, _ in search["search"])


def sar_sizing(receiver, draws=10000, crossings=(None, 15.5, 31.5, 47.5)):
    """Landing spread and calibration yield of each search, at the corner's own crossing code and
    with the noise's crossing code moved just below 16, 32 and 48.

    The crossing code is where a search window, with CALM's shift, crosses half the time; moving it
    shifts the corner's curve of false windows against code without changing its steepness.
    Returns printable lines.
    """
    natural = _half_crossing(receiver)
    lines = ["sizing: the corner's own crossing code is %.2f" % natural]
    peak = receiver.carrier_peak
    for crossing in crossings:
        receiver.shift = 0.0 if crossing is None else natural - crossing
        try:
            for name, entry in SEARCHES.items():
                cache = {}

                def p_cross(code):
                    if code not in cache:
                        cache[code] = float(receiver.false_probability(code, calm=True))
                    return cache[code]

                landing = landing_distribution(p_cross, entry["search"])
                codes = numpy.array(sorted(landing))
                weights = numpy.array([landing[code] for code in codes])
                mean = float(numpy.sum(codes * weights))
                spread = math.sqrt(float(numpy.sum(weights * (codes - mean) ** 2)))
                shift = entry.get("shift", BACKOFF_SHIFT)
                base = entry.get("base", BACKOFF_BASE)
                passing = 0.0
                for code, weight in zip(codes, weights):
                    final, error = back_off(int(code), shift, base)
                    if (not error and receiver.false_probability(final) < FALSE_LIMIT
                            and receiver.miss_probability(final, peak) < MISS_LIMIT):
                        passing += weight
                yield_pct, _ = receiver.calibration_yield(draws=draws, search=entry["search"], shift=shift, base=base)
                lines.append("sizing: crossing %s, %s (%d windows): landing mean %.2f, sd %.2f, "
                             "nominal pass %.2f %%, yield %.2f %%"
                             % ("%.2f" % (natural if crossing is None else crossing), name,
                                search_windows(entry), mean, spread, 100 * passing, yield_pct))
        finally:
            receiver.shift = 0.0
    return lines


def _half_crossing(receiver):
    """Fractional code at which a noise window crosses half the time."""
    low, high = 0.0, float(LAST_CODE)
    if receiver.false_probability(high, calm=True) < 0.5:
        raise ModelError("noise windows cross less than half the time even at code 63")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if receiver.false_probability(middle, calm=True) < 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
