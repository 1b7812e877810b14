"""Known-answer cases for the receiver model and the model bench's readers."""
import math
import os
import stat
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "model", "bench.py")
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
import pufra_model as model  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# growth and trigger time

def test_growth_rate_and_start_of_a_synthetic_ring():
    frequency, rate, start = 900e6, 4e8, 2e-6
    time = numpy.arange(0, 40e-9, 0.02e-9)
    ring = 3e-3 + 1e-4 * time / 40e-9 + start * numpy.exp(rate * time) * numpy.sin(2 * math.pi * frequency * time)
    centres, amplitude = measure.complex_envelope(time, ring, frequency, 5e-9, 35e-9)
    fitted, intercept = measure.exponential_fit(centres, numpy.abs(amplitude))
    assert fitted == pytest.approx(rate, rel=0.01)
    assert math.exp(intercept) == pytest.approx(start, rel=0.03)


def test_envelope_refuses_an_unresolved_ring():
    time = numpy.arange(0, 40e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.complex_envelope(time, numpy.sin(2 * math.pi * 900e6 * time), 900e6, 5e-9, 35e-9)


def test_growth_to_a_level_from_start_and_growth_rate():
    rate = 5e8
    profile = model.GrowthProfile([0.0, 10e-9, 20e-9], [0.0, 5.0, 10.0], rate, 3.6e8)
    start, level, turn_on = 1e-6, 10e-3, 18e-9
    expected = turn_on + math.log(level / start) / rate
    assert float(model.trigger_time(start, level, profile, turn_on)) == pytest.approx(expected, rel=1e-9)
    # past the measured grid the profile goes on at the growth rate, before it decays back
    assert float(profile.at(30e-9)) == pytest.approx(15.0)
    assert float(profile.at(-10e-9)) == pytest.approx(3.6)
    # a larger start triggers earlier
    assert model.trigger_time(2 * start, level, profile, turn_on) < model.trigger_time(start, level, profile, turn_on)


def test_code_terms_trigger_and_threshold():
    rate = 5e8
    profile = model.GrowthProfile([-5e-9, 0.0, 30e-9], [1.8, 0.0, 15.0], rate, 3.6e8)
    terms = model.CodeTerms(30, 4e8, 18e-9, profile, 5.0, 5.0, 1e-8, 50e-6, 200e-6, 10e-3,
                            [5e-9, 25e-9], [10e-9, 12e-9], 10e6, 50e-9)
    start = 1e-5
    arrival = math.log(10e-3 / start) / rate
    delay = 10e-9 + (arrival - 5e-9) / 20e-9 * 2e-9
    assert float(terms.trigger(start)) == pytest.approx(18e-9 + arrival + delay, rel=1e-6)
    threshold = float(terms.threshold_start(float(terms.trigger(start))))
    assert threshold == pytest.approx(start, rel=1e-3)
    assert terms.rate_at(50e-9) > 0


def two_code_receiver(offset, noise=50e-6, calm_shift=0.0):
    terms = []
    for code, rate in ((30, 4e8), (40, 6e8)):
        profile = model.GrowthProfile([-5e-9, 0.0, 30e-9], [1.8, 0.0, rate * 30e-9], rate, 3.6e8)
        terms.append(model.CodeTerms(code, rate - 1e8, 18e-9, profile, 5.0, 5.0, 1e-8, noise, 4 * noise, 10e-3,
                                     [5e-9, 25e-9], [10e-9, 12e-9], 10e6, 50e-9))
    rates = numpy.linspace(0.0, 6.3e8, model.LAST_CODE + 1)
    rates[30], rates[40] = 3e8, 5e8
    return model.Receiver(terms, rates, comparator_offset=offset, calm_shift=calm_shift), terms


@pytest.mark.parametrize("offset", [-4e-3, 7e-3])
def test_calm_moves_the_switching_point_later(offset):
    receiver, terms = two_code_receiver(offset, calm_shift=20e-3)
    # 20 mV of margin at 10 mV/ns is 2 ns of trigger time later
    expected = float(terms[0].threshold_start(50e-9 - offset / 10e6 + 2e-9))
    assert float(receiver.window_terms(30, calm=True)[0]) == pytest.approx(expected, rel=1e-3)
    assert float(receiver.window_terms(30)[0]) == pytest.approx(
        float(terms[0].threshold_start(50e-9 - offset / 10e6)), rel=1e-3)
    assert receiver.false_probability(30, calm=True) > receiver.false_probability(30)
    # a draw whose own shift is larger crosses more often
    assert (receiver.false_probability(30, offset - 21e-3, calm=True)
            > receiver.false_probability(30, offset - 19e-3, calm=True))
    plain, _ = two_code_receiver(offset)
    assert float(plain.false_probability(30, calm=True)) == pytest.approx(float(plain.false_probability(30)))


@pytest.mark.parametrize("offset", [-4e-3, 7e-3])
def test_threshold_sits_at_the_comparator_switching_point(offset):
    receiver, terms = two_code_receiver(offset)
    # 10 mV/ns of margin: the comparator switches offset / 10 mV/ns of trigger time from the zero
    expected = float(terms[0].threshold_start(50e-9 - offset / 10e6))
    threshold, _, _, _ = receiver.window_terms(30)
    assert float(threshold) == pytest.approx(expected, rel=1e-3)
    # the default is the mean offset, and a draw's own offset moves the threshold either way
    assert float(receiver.false_probability(30)) == pytest.approx(float(receiver.false_probability(30, offset)))
    assert receiver.false_probability(30, offset + 1e-3) < receiver.false_probability(30, offset)
    assert receiver.false_probability(30, offset - 1e-3) > receiver.false_probability(30, offset)


def test_a_higher_switching_point_needs_a_larger_start():
    low, _ = two_code_receiver(-4e-3)
    high, _ = two_code_receiver(7e-3)
    assert float(high.window_terms(35)[0]) > float(low.window_terms(35)[0])
    assert float(high.false_probability(35)) < float(low.false_probability(35))


@pytest.mark.parametrize("offset", [-4e-3, 7e-3])
def test_margins_of_a_window_at_the_threshold(offset):
    receiver, terms = two_code_receiver(offset, noise=1e-9)
    threshold, _, signal, noise_start = receiver.window_terms(30)
    assert float(noise_start) < 0.05 * float(threshold)
    # a carrier that starts the tank exactly at the threshold sits at the switching point
    peak = float(threshold / signal)
    assert receiver.margins(30, peak)[1] == pytest.approx(offset, abs=0.2e-3)
    # twice the start is 1 / slope more margin: ln 2 / 0.5 per ns at 10 mV/ns, about 13.9 mV
    doubled = receiver.margins(30, 2 * peak)[1]
    assert doubled - offset == pytest.approx(10e6 * math.log(2.0) / terms[0].rate_at(50e-9 - offset / 10e6), rel=0.05)
    low, middle, high = receiver.margins(30, peak)
    assert low < middle < high


def test_margin_falls_with_later_trigger():
    assert model.margin(40e-9, 10e6, 50e-9) == pytest.approx(0.1)
    assert model.margin(60e-9, 10e6, 50e-9) == pytest.approx(-0.1)


# start statistics

@pytest.mark.parametrize("level", [0.5, 1.0, 2.0, 3.0, 4.0])
def test_rayleigh_false_probability_against_its_closed_form(level):
    closed = math.exp(-level ** 2 / 2.0)
    assert float(model.rician_exceed(0.0, 1.0, level)) == pytest.approx(closed, rel=1e-6)
    assert float(model.rician_below(0.0, 1.0, level)) == pytest.approx(1.0 - closed, rel=1e-6)


def test_rician_at_its_own_amplitude():
    a = 3.0
    expected = 0.5 * (1.0 + math.exp(-a * a) * float(numpy.i0(a * a)))
    assert float(model.rician_exceed(a, 1.0, a)) == pytest.approx(expected, rel=1e-6)


def test_rician_far_above_the_noise_is_gaussian():
    # two sigma below a strong carrier: the lower Gaussian tail of 2.275 %
    assert float(model.rician_below(1000.0, 1.0, 998.0)) == pytest.approx(0.02275, rel=0.01)
    assert float(model.rician_exceed(1000.0, 1.0, 998.0)) == pytest.approx(0.97725, rel=1e-3)


def test_noise_start_of_the_ideal_sensitivity_function():
    decay, rate, density = 3.6e8, 4e8, 1e-18
    tau = numpy.arange(-60e-9, 60e-9, 0.01e-9)
    kernel = numpy.where(tau < 0, numpy.exp(decay * tau), numpy.exp(-rate * tau)).astype(complex)
    offsets = numpy.arange(-3e9, 3e9, 1e6)
    rms, gain, response = model.noise_start_rms(tau, kernel, 0.0, 1.0, offsets, numpy.full(len(offsets), density))
    assert rms == pytest.approx(math.sqrt(density * decay * rate / (decay + rate)), rel=0.01)
    omega = 2 * math.pi * 45e6
    detuned = decay * rate / math.sqrt((decay ** 2 + omega ** 2) * (rate ** 2 + omega ** 2))
    assert response(45e6)[0] / response(0.0)[0] == pytest.approx(detuned, rel=0.01)


def test_levels_and_source_density():
    assert model.dbm_to_peak(-70.0) == pytest.approx(200e-6, rel=1e-9)
    assert model.dbm_to_peak(-64.0) == pytest.approx(400e-6, rel=0.01)
    assert model.source_density(27.0) == pytest.approx(8.288e-19, rel=1e-3)


# bits

# Every tie of two in both orders: the third window alone decides, as history[0] does in rtl/pufra_cal.sv
@pytest.mark.parametrize("windows, bit", [
    ((1, 1, 1, 1), 1), ((1, 1, 1, 0), 1), ((0, 1, 1, 1), 1), ((1, 0, 1, 1), 1), ((1, 1, 0, 1), 1),
    ((0, 1, 1, 0), 1), ((1, 0, 1, 0), 1), ((0, 0, 1, 1), 1),
    ((1, 1, 0, 0), 0), ((1, 0, 0, 1), 0), ((0, 1, 0, 1), 0),
    ((1, 0, 0, 0), 0), ((0, 0, 1, 0), 0), ((0, 0, 0, 1), 0), ((0, 0, 0, 0), 0)])
def test_vote(windows, bit):
    assert model.vote_one(windows) == bit


def test_vote_probability_of_a_tie():
    # six ties, three of them with the third window at 1
    p = 0.5
    assert model.vote_one_probability(p) == pytest.approx((1 + 4 + 3) / 16.0, abs=1e-12)
    # a rare false window: ties dominate, three ways of pairing the third window
    p = 1e-3
    assert model.vote_one_probability(p) == pytest.approx(3 * p ** 2, rel=0.01)


@pytest.mark.parametrize("p", [0.0, 0.1, 0.5, 0.9, 1.0])
def test_vote_probability_against_every_pattern(p):
    total = 0.0
    for pattern in range(16):
        windows = [(pattern >> index) & 1 for index in range(4)]
        chance = math.prod(p if window else 1 - p for window in windows)
        total += chance * model.vote_one(windows)
    assert model.vote_one_probability(p) == pytest.approx(total, abs=1e-12)


def test_bit_error_rate_ends():
    assert model.bit_error_rate(1.0, 0.0) == 0.0
    assert model.bit_error_rate(0.0, 1.0) == 1.0
    assert model.bit_error_rate(1.0, 0.5) == pytest.approx(0.5 * model.vote_one_probability(0.5))


# calibration search

@pytest.mark.parametrize("crossing", [1, 9, 15, 16, 17, 31, 32, 33, 47, 48, 49, 62, 63])
def test_search_on_a_deterministic_threshold(crossing):
    def p_cross(code):
        return 1.0 if code >= crossing else 0.0

    assert model.landing_distribution(p_cross) == {crossing - 1: 1.0}
    rng = numpy.random.default_rng(1)
    assert set(model.sampled_search(lambda codes: (codes >= crossing).astype(float), 50, rng)) == {crossing - 1}


def test_search_never_and_always_crossed():
    assert model.landing_distribution(lambda code: 0.0) == {63: 1.0}
    assert model.landing_distribution(lambda code: 1.0) == {0: 1.0}
    assert model.back_off(63)[1] and model.back_off(0)[1]


class CountingRandom:
    """Stands in for the generator and records how many windows each decision draws."""

    def __init__(self):
        self.counts = []

    def random(self, shape):
        self.counts.append(shape[0])
        return numpy.ones(shape)


def test_search_counts_its_windows():
    rng = CountingRandom()
    model.sampled_search(lambda codes: numpy.zeros(len(codes)), 4, rng)
    assert rng.counts == [1, 1, 1, 1, 3, 3, 3, 1]


@pytest.mark.parametrize("p, count, needed, expected", [
    (0.5, 3, 2, 0.5), (0.2, 3, 2, 0.104), (0.8, 3, 2, 0.896), (0.2, 1, 1, 0.2), (0.2, 2, 1, 0.36)])
def test_decision_probability(p, count, needed, expected):
    assert model.decision_probability(p, count, needed) == pytest.approx(expected, abs=1e-12)


def test_a_majority_needs_two_windows_of_three():
    # Windows cross for sure from code 31 up and half the time at 30, where the three windows of
    # the fifth decision get the scripted ones: 32, 16, 24, 28, then 30 thrice.
    def p_cross(codes):
        return numpy.where(codes >= 31, 1.0, numpy.where(codes == 30, 0.5, 0.0))

    def landing(ones):
        class Script:
            def random(self, shape):
                draws = numpy.full(shape, 0.75)
                if shape[0] == 3:
                    draws[:ones] = 0.0
                return draws
        return int(model.sampled_search(p_cross, 1, Script())[0])

    # one of three: up to 32, down-only steps to 31 and 30
    assert landing(1) == 30
    # two of three: down to 28, then up to 29 and held there
    assert landing(2) == 29


@pytest.mark.parametrize("landing, final, error", [
    (28, 27, False), (27, 26, False), (11, 14, True), (13, 14, True), (14, 14, False), (15, 15, False),
    (18, 18, False), (19, 19, False), (20, 19, False), (35, 34, False), (36, 34, False), (51, 49, False),
    (52, 49, False), (61, 58, False), (62, 58, True), (63, 58, True), (3, 14, True), (1, 14, True), (0, 14, True)])
def test_back_off(landing, final, error):
    assert model.back_off(landing) == (final, error)
    sampled_final, sampled_error = model.sampled_back_off(numpy.array([landing]))
    assert (int(sampled_final[0]), bool(sampled_error[0])) == (final, error)


def test_sampled_search_follows_the_exact_distribution():
    def p_cross(code):
        return 1.0 / (1.0 + numpy.exp(-(numpy.asarray(code, dtype=float) - 27.4) * 1.5))

    exact = model.landing_distribution(lambda code: float(p_cross(code)))
    landing = model.sampled_search(p_cross, 20000, numpy.random.default_rng(3))
    for code, share in exact.items():
        if share > 0.05:
            assert numpy.mean(landing == code) == pytest.approx(share, abs=0.02)
    assert model.median_code(exact) == model.median_code({int(c): float(numpy.mean(landing == c))
                                                          for c in numpy.unique(landing)})


def test_median_code_in_both_orders():
    assert model.median_code({20: 0.3, 21: 0.4, 22: 0.3}) == 21
    assert model.median_code({22: 0.3, 21: 0.4, 20: 0.3}) == 21
    assert model.median_code({20: 0.6, 30: 0.4}) == 20
    assert model.median_code({30: 0.4, 20: 0.6}) == 20


# readers

def test_read_table_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"), ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(case("model_garbled.txt"), ["time", "value"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(case("model_garbled.txt"), ["other", "columns"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(empty), ["a"])


def test_crossing_edges():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, False) == pytest.approx(1.5)
    assert measure.crossing(time, values, 0.5, True, start=1.2) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 2.0, True)


def test_longest_step_in_both_orders():
    assert measure.longest_step([0.0, 1.0, 3.0, 3.5], 0.0, 4.0) == pytest.approx(2.0)
    assert measure.longest_step([0.0, 2.0, 3.0, 3.5], 0.0, 4.0) == pytest.approx(2.0)
    assert measure.longest_step([0.0, 2.0, 3.0, 3.5], 1.5, 4.0) == pytest.approx(1.0)


def write_admittance(path, codes, capacitance=2.5e-12, resonance=915e6):
    """A parallel tank at every code: decay 3.6e8 with Q off, growth 1.2e7 a code above code 12.5."""
    lines = [" frequency         codes             g                 b"]
    for code in codes:
        rate = -3.6e8 if code < 0 else (code - 12.5) * 0.12e8
        for frequency in numpy.linspace(750e6, 1100e6, 36):
            susceptance = 2 * math.pi * capacitance * (frequency - resonance) * 2
            lines.append(" %.10e %.10e %.10e %.10e" % (frequency, code, -rate * 2 * capacitance, susceptance))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_small_signal_reader(tmp_path):
    sweep = blocks.small_signal(write_admittance(tmp_path / "admittance.txt", range(-1, 64)))
    assert sweep[-1]["rate"] == pytest.approx(-3.6e8, rel=1e-3)
    assert sweep[63]["rate"] == pytest.approx(6.06e8, rel=1e-3)
    assert sweep[10]["rate"] == pytest.approx(-0.3e8, rel=1e-3)
    assert sweep[10]["frequency"] == pytest.approx(915e6, rel=1e-6)
    assert sweep[10]["capacitance"] == pytest.approx(2.5e-12, rel=1e-6)
    critical, lossy = blocks.critical_code(sweep)
    assert critical == pytest.approx(12.5, abs=0.01)
    assert lossy == 12


def test_small_signal_reader_refuses_a_missing_code(tmp_path):
    path = write_admittance(tmp_path / "admittance.txt", list(range(-1, 40)) + list(range(41, 64)))
    with pytest.raises(measure.MeasureError):
        blocks.small_signal(path)


def test_accumulator_and_detector():
    fired = numpy.array([40e-9, 50e-9, 65e-9, 70e-9])
    margins = 10e6 * (47e-9 - fired)
    gain, zero, residual = blocks.accumulator(fired, margins)
    assert gain == pytest.approx(10e6)
    assert zero == pytest.approx(47e-9)
    assert residual < 1e-9
    with pytest.raises(measure.MeasureError):
        blocks.accumulator(fired, -margins)
    rows = [{"rate": rate, "cross": 47e-9, "fired": 47e-9 + math.log(0.25 / 0.05) / rate + 3.5e-9}
            for rate in (3e8, 6e8, 9e8)]
    level, delay, residual = blocks.detector(rows, 0.05)
    assert level == pytest.approx(0.25, rel=1e-6)
    assert delay == pytest.approx(3.5e-9, rel=1e-6)


def test_baseband_reader_refuses_a_garbled_table():
    with pytest.raises(measure.MeasureError):
        blocks.fired_times(case("model_baseband_garbled.txt"), ["signal", "tank", "kick", "ring"], 20e-9)


def comparator_table(path, margins, switches, vdd, flip=None, gain=10e6, zero=60e-9, extra=0.0):
    """Two instances over the same windows, instance k deciding 1 above switches[k].

    Each window's trigger time lies where a gain of 10 mV/ns from a zero at 60 ns gives its margin,
    and extra is a charge of CALM's kind that adds to every measured margin at that trigger time.
    """
    lines = ["window m0 d0 c0 m1 d1 c1"]
    for window, margin in enumerate(margins):
        measured = margin + extra
        decisions = [vdd if measured + 0.1e-3 * index > switch else 0.0 for index, switch in enumerate(switches)]
        if flip == window:
            decisions[1] = vdd - decisions[1]
        cross = zero - margin / gain
        lines.append("%d %.6e %g %.6e %.6e %g %.6e" % (window, measured, decisions[0], cross, measured + 0.1e-3,
                                                      decisions[1], cross - 0.1e-3 / gain))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("order", [1, -1])
def test_comparator_offsets(tmp_path, order):
    vdd = 1.8
    margins = numpy.linspace(-6e-3, 18e-3, 25)[::order]
    path = comparator_table(tmp_path / "comparator.txt", margins, [7.3e-3, 2.2e-3], vdd)
    offsets = blocks.comparator_offsets(path, 2, vdd)
    # halfway between the last margin decided 0 and the first decided 1
    assert offsets[0] == pytest.approx(7.5e-3, abs=1e-6)
    assert offsets[1] == pytest.approx(2.5e-3 + 0.1e-3, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_comparator_switching_in_trigger_time(tmp_path, order):
    vdd = 1.8
    margins = numpy.linspace(-6e-3, 18e-3, 25)[::order]
    path = comparator_table(tmp_path / "comparator.txt", margins, [7.3e-3, 2.2e-3], vdd)
    switching = blocks.comparator_switching(path, 2, vdd)
    # 7.5 and 2.6 mV of margin are 0.75 and 0.26 ns before the zero at 10 mV/ns
    assert switching["trigger"][0] == pytest.approx(59.25e-9, abs=1e-12)
    assert switching["trigger"][1] == pytest.approx(59.74e-9, abs=1e-12)
    assert switching["margins"].shape == (2, 25)


@pytest.mark.parametrize("shifts", [(25e-3, 20e-3), (20e-3, 25e-3)])
def test_calm_shift_refers_the_later_zero_to_margin(tmp_path, shifts):
    vdd = 1.8
    margins = numpy.linspace(-40e-3, 40e-3, 161)
    low = blocks.comparator_switching(comparator_table(tmp_path / "low.txt", margins, [7.3e-3, 2.2e-3], vdd),
                                      2, vdd)
    # With CALM high each instance switches at the same measured margin, but every window carries the
    # extra charge, so the zero moves by that charge.
    high = []
    for index, shift in enumerate(shifts):
        path = comparator_table(tmp_path / ("high%d.txt" % index), margins, [7.3e-3, 2.2e-3], vdd, extra=shift)
        high.append(blocks.comparator_switching(path, 2, vdd))
    mixed = {key: numpy.array([high[0][key][0], high[1][key][1]]) for key in high[0]}
    shift = blocks.calm_shift(low, mixed)
    assert shift == pytest.approx(list(shifts), abs=1e-6)
    # swapped, CALM high would move the zero earlier, which reads as a negative shift
    assert blocks.calm_shift(mixed, low) == pytest.approx([-value for value in shifts], abs=1e-6)


def test_calm_shift_refuses_unequal_sets(tmp_path):
    vdd = 1.8
    margins = numpy.linspace(-6e-3, 18e-3, 25)
    low = blocks.comparator_switching(comparator_table(tmp_path / "low.txt", margins, [7.3e-3, 2.2e-3], vdd), 2, vdd)
    short = {key: value[:1] for key, value in low.items()}
    with pytest.raises(measure.MeasureError):
        blocks.calm_shift(low, short)
    # no trigger time in common
    moved = comparator_table(tmp_path / "moved.txt", margins, [7.3e-3, 2.2e-3], vdd, zero=61.05e-9)
    with pytest.raises(measure.MeasureError):
        blocks.calm_shift(low, blocks.comparator_switching(moved, 2, vdd))


def test_comparator_offsets_refuse_a_stuck_or_wandering_comparator(tmp_path):
    vdd = 1.8
    margins = numpy.linspace(-6e-3, 18e-3, 25)
    stuck = comparator_table(tmp_path / "stuck.txt", margins, [7e-3, 30e-3], vdd)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_offsets(stuck, 2, vdd)
    wandering = comparator_table(tmp_path / "wandering.txt", margins, [7e-3, 3e-3], vdd, flip=20)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_offsets(wandering, 2, vdd)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_offsets(case("model_comparator_garbled.txt"), 2, vdd)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_offsets(str(tmp_path / "missing.txt"), 2, vdd)


def test_dac_unit_sigma(tmp_path):
    rng = numpy.random.default_rng(11)
    instances, unit, sigma = 400, 22e-6, 0.02
    columns = []
    for _ in range(instances):
        gain = 1.0 + 0.05 * rng.standard_normal()
        base = 4 * unit * gain * (1 + sigma / 2 * rng.standard_normal())
        bits = [(1 << bit) * unit * gain * (1 + sigma / math.sqrt(1 << bit) * rng.standard_normal()) for bit in range(6)]
        column = [base] + [base + bits[bit] for bit in range(6)] + [base + sum(bits)]
        columns.append([-value for value in column])
    path = tmp_path / "dac.txt"
    lines = ["code " + " ".join("i%d" % index for index in range(instances))]
    for row, code in enumerate([0, 1, 2, 4, 8, 16, 32, 63]):
        lines.append("%d " % code + " ".join("%.9e" % column[row] for column in columns))
    path.write_text("\n".join(lines) + "\n")
    estimate, lsb = blocks.dac_unit_sigma(str(path), instances)
    assert estimate == pytest.approx(sigma, rel=0.15)
    assert lsb == pytest.approx(unit, rel=0.02)
    with pytest.raises(measure.MeasureError):
        blocks.dac_unit_sigma(case("model_dac_garbled.txt"), 2)


# the bench itself

def run_bench(tmp_path, ngspice_body):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n" + ngspice_body)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = dict(os.environ, PATH=str(tools) + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8",
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, BENCH], env=environment, capture_output=True, text=True, cwd=ROOT)


def test_bench_fails_when_a_simulation_fails(tmp_path):
    result = run_bench(tmp_path, "exit 1\n")
    assert result.returncode != 0
    assert "simulation failed" in result.stderr


def test_bench_fails_on_an_ngspice_error_line(tmp_path):
    result = run_bench(tmp_path, "echo 'Error: unknown subckt: pufra_core'\nexit 0\n")
    assert result.returncode != 0


def test_bench_fails_when_a_run_writes_nothing(tmp_path):
    result = run_bench(tmp_path, "exit 0\n")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_bench_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, BENCH], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


def test_windows_arriving_together_are_averaged():
    # 0.1 ns apart with delays 0.135 ns apart would read as the delay falling faster than time
    profile = model.GrowthProfile([-5e-9, 0.0, 30e-9], [1.8, 0.0, 15.0], 5e8, 3.6e8)
    terms = model.CodeTerms(21, 4e8, 12e-9, profile, 5.0, 5.0, 1e-8, 50e-6, 200e-6, 10e-3,
                            [15.7e-9, 8.16e-9, 8.054e-9, 25.1e-9], [19.4e-9, 18.696e-9, 18.831e-9, 20.17e-9],
                            10e6, 50e-9)
    assert list(terms.arrival) == pytest.approx([8.107e-9, 15.7e-9, 25.1e-9])
    assert list(terms.trigger_delay) == pytest.approx([18.7635e-9, 19.4e-9, 20.17e-9])
    assert float(terms.threshold_start(60e-9)) > 0
    with pytest.raises(model.ModelError):
        model.CodeTerms(21, 4e8, 12e-9, profile, 5.0, 5.0, 1e-8, 50e-6, 200e-6, 10e-3,
                        [8.0e-9, 8.2e-9], [18e-9, 19e-9], 10e6, 50e-9)


# the tank's DC level: only the stretch before the Q rise counts, not the window after it
def test_resting_level():
    time = numpy.arange(0.0, 60e-9, 0.5e-9)
    common = numpy.where(time < 10e-9, 1.70, numpy.where(time < 40e-9, 1.9786, 1.95))
    assert blocks.resting_level(time, common, 40e-9) == pytest.approx(1.9786, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        blocks.resting_level(time[::40], common[::40], 40e-9)


def transistor_table(path, strobe_delay, rising=True):
    """Three windows after the warm-up; each margin ramps at 10 mV/ns into the strobe and holds after it."""
    first_q = 20e-9
    time = numpy.arange(0.0, first_q + 1710e-9, 0.05e-9)
    intp = numpy.full_like(time, 1.5)
    intn = numpy.full_like(time, 1.5)
    strobe = numpy.zeros_like(time)
    trig = numpy.zeros_like(time)
    for window, held in ((1, -0.20), (2, 0.03), (3, 0.05)):
        quench = first_q + 500e-9 * window
        edge = quench + 187.5e-9 + strobe_delay
        inside = (time >= quench) & (time < quench + 400e-9)
        ramp = numpy.clip(held - 0.01e9 * (edge - time), None, held)
        intp[inside] = 1.5 + ramp[inside]
        level = (time >= edge) & (time < edge + 60e-9)
        strobe[level if rising else inside & ~level] = 1.8
        trig[(time >= quench + 50e-9) & (time < quench + 150e-9)] = 1.8
    with open(path, "w") as handle:
        handle.write("time v(intp) v(intn) v(xint.trig) v(window) v(strobe)\n")
        for row in zip(time, intp, intn, trig, numpy.ones_like(time), strobe):
            handle.write(" ".join("%.9e" % value for value in row) + "\n")
    return path


# the margin is read where the buffered STROBE rises, here 0.2 ns after its source edge
def test_transistor_margins_as_strobe_rises(tmp_path):
    result = blocks.transistor(transistor_table(tmp_path / "transistor.txt", 0.2e-9), 20e-9, 0.9)
    assert result["margin"] == pytest.approx([-0.20, 0.03, 0.05], abs=0.6e-3)
    assert result["step"] == pytest.approx(0.24, abs=1e-3)


def test_transistor_needs_a_rising_strobe(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.transistor(transistor_table(tmp_path / "falling.txt", 0.2e-9, rising=False), 20e-9, 0.9)
    path = tmp_path / "nostrobe.txt"
    lines = (tmp_path / "falling.txt").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:5]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        blocks.transistor(path, 20e-9, 0.9)
