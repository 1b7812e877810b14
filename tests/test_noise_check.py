"""Known-answer cases for the source-noise density estimate."""
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import noise_check  # noqa: E402


def test_white_noise_density():
    samples = numpy.random.default_rng(3).normal(0.0, 2e-5, 400000)
    frequency, density = noise_check.one_sided_psd(samples, 0.05e-9)
    assert noise_check.band_mean(frequency, density, 900e6, 930e6) == pytest.approx(2 * 4e-10 * 0.05e-9, rel=0.1)


def test_density_scales_with_power():
    samples = numpy.random.default_rng(4).normal(0.0, 1.0, 200000)
    frequency, low = noise_check.one_sided_psd(samples, 1.0)
    _, high = noise_check.one_sided_psd(2 * samples, 1.0)
    assert noise_check.band_mean(frequency, high, 0.1, 0.4) / noise_check.band_mean(frequency, low, 0.1, 0.4) == pytest.approx(4.0, rel=1e-9)


def test_tone_lands_in_its_band():
    step = 0.05e-9
    time = numpy.arange(400000) * step
    tone = 1e-3 * numpy.sin(2 * numpy.pi * 915e6 * time)
    frequency, density = noise_check.one_sided_psd(tone, step)
    assert noise_check.band_mean(frequency, density, 910e6, 920e6) > 1e6 * noise_check.band_mean(frequency, density, 500e6, 600e6)


def test_short_or_broken_input_fails():
    with pytest.raises(ValueError):
        noise_check.one_sided_psd(numpy.zeros(10), 1.0)
    samples = numpy.zeros(10000)
    samples[5] = numpy.nan
    with pytest.raises(ValueError):
        noise_check.one_sided_psd(samples, 1.0)
    frequency, density = noise_check.one_sided_psd(numpy.ones(10000), 1.0)
    with pytest.raises(ValueError):
        noise_check.band_mean(frequency, density, 2.0, 3.0)
