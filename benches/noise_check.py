#!/usr/bin/env python3
"""Power spectral density of the bench's source noise near the carrier, against .noise."""
import math
import os
import re
import subprocess
import sys

import numpy

SEGMENT = 4000


def one_sided_psd(samples, step, segment=SEGMENT):
    """Welch estimate with a Hann window, in units squared per hertz."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < segment or not numpy.all(numpy.isfinite(samples)):
        raise ValueError("need at least %d finite samples" % segment)
    window = numpy.hanning(segment)
    spectra = []
    for first in range(0, len(samples) - segment + 1, segment):
        piece = samples[first:first + segment]
        spectrum = numpy.fft.rfft((piece - piece.mean()) * window)
        spectra.append(2 * numpy.abs(spectrum) ** 2 * step / numpy.sum(window ** 2))
    return numpy.fft.rfftfreq(segment, step), numpy.mean(spectra, axis=0)


def band_mean(frequency, density, low, high):
    chosen = (frequency >= low) & (frequency <= high)
    if not numpy.any(chosen):
        raise ValueError("no bin between %g and %g Hz" % (low, high))
    return float(numpy.mean(density[chosen]))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/noise_check"
    os.makedirs(folder, exist_ok=True)
    deck = os.path.abspath("benches/noise_check.sp")
    samples = os.path.abspath("build/noise/source_noise.txt")
    if not os.path.isfile(samples):
        print("noise_check: no %s, run make first" % samples, file=sys.stderr)
        return 1
    link = os.path.join(folder, "source_noise.txt")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(samples, link)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
        return 1
    found = re.search(r"noise_density_v2hz = ([0-9.eE+-]+)", run.stdout)
    if not found:
        print("noise_check: .noise printed no density", file=sys.stderr)
        return 1
    expected = float(found.group(1))
    data = numpy.loadtxt(os.path.join(folder, "noise_check.dat"), skiprows=1)
    frequency, density = one_sided_psd(data[:, 1], data[1, 0] - data[0, 0])
    measured = band_mean(frequency, density, 880e6, 950e6)
    print("noise_density_v2hz = %.4g" % expected)
    print("source_density_v2hz = %.4g" % measured)
    print("source_error_db = %.3f" % (10 * math.log10(measured / expected)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
