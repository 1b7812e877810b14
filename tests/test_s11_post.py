"""Known-answer cases for the s11 bench's worst-reflection measurement."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "s11_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import s11_post  # noqa: E402

FREQUENCIES = [902e6, 908.5e6, 915e6, 921.5e6, 928e6]


def port_voltage(impedance):
    """v(rfin) for a 1 V port behind 50 ohm."""
    return impedance / (impedance + 50)


def write_port(path, loads=None, default=50.0, frequencies=FREQUENCIES, states=(0, 1)):
    """loads maps (state, code, frequency) to an input impedance; the rest see default."""
    loads = loads or {}
    with open(path, "w") as handle:
        for state in states:
            for code in range(64):
                handle.write(" frequency         qstate            codes             vre               vim\n")
                for frequency in frequencies:
                    voltage = port_voltage(loads.get((state, code, frequency), default))
                    handle.write(" %.10e  %.10e  %.10e  %.10e  %.10e\n"
                                 % (frequency, state, code, voltage.real, voltage.imag))
    return path


def db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def test_known_reflection(tmp_path):
    figures = s11_post.measure(write_port(tmp_path / "port.txt", default=75.0))
    assert figures["s11_max_db"] == pytest.approx(-13.979, abs=1e-3)


def test_complex_load(tmp_path):
    load = complex(50, 50)
    figures = s11_post.measure(write_port(tmp_path / "port.txt", loads={(1, 5, 915e6): load}))
    assert figures["s11_max_db"] == pytest.approx(db(load), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-6.990, abs=1e-3)


def test_worst_with_q_on_higher(tmp_path):
    loads = {(1, 40, 921.5e6): 100.0, (0, 3, 902e6): 70.0}
    figures = s11_post.measure(write_port(tmp_path / "port.txt", loads=loads, default=48.0))
    assert figures["s11_max_db"] == pytest.approx(db(100.0), abs=1e-6)
    assert figures["s11_qon_max_db"] == pytest.approx(db(100.0), abs=1e-6)
    assert figures["s11_qoff_max_db"] == pytest.approx(db(70.0), abs=1e-6)
    assert figures["s11_worst_mhz"] == pytest.approx(921.5, abs=1e-6)


def test_worst_with_q_off_higher(tmp_path):
    loads = {(1, 40, 921.5e6): 70.0, (0, 3, 902e6): 100.0}
    figures = s11_post.measure(write_port(tmp_path / "port.txt", loads=loads, default=48.0))
    assert figures["s11_max_db"] == pytest.approx(db(100.0), abs=1e-6)
    assert figures["s11_qoff_max_db"] == pytest.approx(db(100.0), abs=1e-6)
    assert figures["s11_worst_mhz"] == pytest.approx(902.0, abs=1e-6)


def test_open_termination_reads_near_zero_db(tmp_path):
    figures = s11_post.measure(write_port(tmp_path / "port.txt", default=complex(0, -3000)))
    assert figures["s11_max_db"] == pytest.approx(0.0, abs=0.01)


def test_point_outside_the_band_is_ignored(tmp_path):
    frequencies = FREQUENCIES + [960e6]
    loads = {(1, 7, 960e6): 1e6}
    figures = s11_post.measure(write_port(tmp_path / "port.txt", loads=loads, default=75.0,
                                          frequencies=frequencies))
    assert figures["s11_max_db"] == pytest.approx(-13.979, abs=1e-3)


def test_band_not_covered_fails(tmp_path):
    with pytest.raises(s11_post.PortError, match="does not cover"):
        s11_post.measure(write_port(tmp_path / "port.txt", frequencies=[910e6, 920e6]))


def test_missing_q_state_fails(tmp_path):
    with pytest.raises(s11_post.PortError, match="lacks"):
        s11_post.measure(write_port(tmp_path / "port.txt", states=(0,)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(s11_post.PortError, match="no file"):
        s11_post.measure(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(s11_post.PortError, match="fields"):
        s11_post.measure(os.path.join(CASES, "s11_garbled", s11_post.FILE))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_port(tmp_path / s11_post.FILE, default=75.0)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "s11_max_db = -13.98\n" in result.stdout


@pytest.mark.parametrize("case", ["s11_garbled", "s11_truncated"])
def test_script_fails_without_figures(case):
    result = run_script(os.path.join(CASES, case))
    assert result.returncode != 0
    assert "s11_max_db" not in result.stdout
