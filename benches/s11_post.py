#!/usr/bin/env python3
"""Worst input reflection from the s11 bench's port voltages."""
import math
import sys

from table import numeric_rows, print_figures

CODES = 64
STATES = (0, 1)
BAND_HZ = (902e6, 928e6)
FILE = "s11_port.txt"
HEADER = ["frequency", "qstate", "codes", "vre", "vim"]


class PortError(Exception):
    pass


def read_port(path):
    """Return {(state, code): [(frequency, complex v(rfin)), ...]}."""
    sweep = {}
    for number, (frequency, state, code, real, imaginary) in numeric_rows(path, HEADER, PortError):
        if state not in STATES or code != int(code) or not 0 <= code < CODES:
            raise PortError("line %d of %s has Q %g, code %g" % (number, path, state, code))
        sweep.setdefault((int(state), int(code)), []).append((frequency, complex(real, imaginary)))
    missing = [key for key in ((state, code) for state in STATES for code in range(CODES)) if key not in sweep]
    if missing:
        raise PortError("%s lacks %d of the %d Q and code pairs, first Q %d code %d"
                        % (path, len(missing), len(STATES) * CODES, missing[0][0], missing[0][1]))
    for (state, code), points in sweep.items():
        frequencies = [frequency for frequency, _ in points]
        if min(frequencies) > BAND_HZ[0] * (1 + 1e-9) or max(frequencies) < BAND_HZ[1] * (1 - 1e-9):
            raise PortError("Q %d code %d does not cover 902 to 928 MHz" % (state, code))
    return sweep


def s11_db(port_voltage):
    """The port is 1 V behind 50 ohm, so S11 = 2 v(rfin) - 1."""
    reflection = abs(2 * port_voltage - 1)
    return 20 * math.log10(max(reflection, 1e-10))


def measure(path):
    sweep = read_port(path)
    worst = {}
    for (state, code), points in sweep.items():
        for frequency, voltage in points:
            if not BAND_HZ[0] * (1 - 1e-9) <= frequency <= BAND_HZ[1] * (1 + 1e-9):
                continue
            value = s11_db(voltage)
            if state not in worst or value > worst[state][0]:
                worst[state] = (value, code, frequency)
    overall = max(worst.values())
    return {
        "s11_max_db": overall[0],
        "s11_qoff_max_db": worst[0][0],
        "s11_qon_max_db": worst[1][0],
        "s11_worst_mhz": overall[2] / 1e6,
    }


def main():
    return print_figures("s11_post", measure, FILE, PortError)


if __name__ == "__main__":
    sys.exit(main())
