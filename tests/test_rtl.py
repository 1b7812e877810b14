"""Icarus smoke runs of the calibration and reception logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "rtl" / "pufra_cal_tb.sv"]

CODE_MIN = 12
CODE_MAX = 58
STEP_WINDOWS = [1, 1, 2, 2, 3, 4]

VERDICT = re.compile(r"^VERDICT (PASS|FAIL) failures=(\d+)$")
FIGURE = re.compile(r"^(\w+) = (.*)$")


def expected_code(sar):
    """Back-off by (sar + 4) / 32 rounded to nearest, then clamp; returns (code, calerr)."""
    margin = (sar + 4 + 16) // 32
    if margin > sar:
        return CODE_MIN, True
    code = sar - margin
    error = sar in (0, 63) or not CODE_MIN <= code <= CODE_MAX
    return min(max(code, CODE_MIN), CODE_MAX), error


def expected_sar(windows):
    """SAR result of 13 window decisions: a step clears its bit if any window crossed."""
    code = 0
    index = 0
    for bit, count in zip(range(5, -1, -1), STEP_WINDOWS):
        if not any(windows[index:index + count]):
            code |= 1 << bit
        index += count
    return code


def expected_bits(windows):
    """Slicer reference: start on a 1, two of the next three windows, 8 bits of 4 windows."""
    bits = []
    index = 0
    while index + 36 <= len(windows):
        if not windows[index]:
            index += 1
        elif sum(windows[index + 1:index + 4]) < 2:
            index += 4
        else:
            for bit in range(1, 9):
                window = windows[index + 4 * bit:index + 4 * bit + 4]
                ones = sum(window)
                bits.append(int(ones >= 3 or (ones == 2 and window[1] and window[2])))
            index += 36
    return bits


def parse_bench(text):
    """Figures and verdict of one bench run; raises on a missing or garbled verdict."""
    verdicts = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("VERDICT"):
            match = VERDICT.match(line)
            if not match:
                raise ValueError(f"garbled verdict: {line!r}")
            verdicts.append((match.group(1), int(match.group(2))))
        elif "ERROR" in line:
            raise ValueError(f"simulator error: {line!r}")
        else:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2).strip()
    if len(verdicts) != 1:
        raise ValueError(f"expected one verdict, found {len(verdicts)}")
    verdict, failures = verdicts[0]
    if (verdict == "PASS") != (failures == 0):
        raise ValueError(f"verdict {verdict} with {failures} failures")
    return verdict, figures


def build_bench(directory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH")
    output = Path(directory) / "pufra_cal_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "pufra_cal_tb", "-o", str(output)]
        + [str(source) for source in SOURCES],
        check=True,
        timeout=300,
    )
    return output


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build_bench(tmp_path_factory.mktemp("rtl"))


def run_case(bench, *plusargs):
    result = subprocess.run(
        ["vvp", "-n", str(bench)] + [f"+{arg}" for arg in plusargs],
        capture_output=True,
        text=True,
        timeout=300,
    )
    text = result.stdout + result.stderr
    print(text)
    assert result.returncode == 0, f"vvp exited {result.returncode}"
    verdict, figures = parse_bench(text)
    assert verdict == "PASS", "bench verdict FAIL"
    return figures


def check_calibration(figures, sar):
    code, calerr = expected_code(sar)
    assert int(figures["sar_code"]) == sar
    assert int(figures["code"]) == code
    assert int(figures["calerr"]) == int(calerr)
    assert figures["step_windows"].split() == [str(count) for count in STEP_WINDOWS]

    # EN is synchronised in one or two clocks, then 14 quench periods
    assert 7.031 < float(figures["done_us"]) <= 7.063


# expected codes of the reference itself
@pytest.mark.parametrize(
    "sar, code, calerr",
    [(37, 36, False), (28, 27, False), (44, 42, False), (13, 12, False), (12, 12, True),
     (62, 58, True), (63, 58, True), (0, 12, True), (1, 12, True), (58, 56, False)],
)
def test_expected_code(sar, code, calerr):
    assert expected_code(sar) == (code, calerr)


@pytest.mark.parametrize("threshold", [37, 13, 12, 62])
def test_threshold(bench, threshold):
    figures = run_case(bench, "case=threshold", f"threshold={threshold}")
    check_calibration(figures, threshold)


# Crossings near the threshold: 15 % at 37, 60 % at 38, 97 % above.
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy(bench, seed):
    figures = run_case(bench, "case=noisy", "threshold=37", f"seed={seed}")
    sar = int(figures["sar_code"])
    assert 35 <= sar <= 38
    check_calibration(figures, sar)


def test_always_one(bench):
    check_calibration(run_case(bench, "case=always_one"), 0)


def test_always_zero(bench):
    check_calibration(run_case(bench, "case=always_zero"), 63)


def test_reset(bench):
    figures = run_case(bench, "case=reset", "threshold=37")
    assert 531.25 <= float(figures["first_q_ns"]) <= 562.5
    check_calibration(figures, 37)


# Seed 17 puts a false one in the window just before the second start bit,
# whose edge window is decided 0. The 2-of-3 start vote accepts that frame two
# windows early and three of its bits are wrong.
@pytest.mark.parametrize(
    "edge_policy, edge_offset, seed",
    [
        (1, 30.0, 11),
        (2, 95.0, 12),
        (0, 60.0, 13),
        (0, 110.0, 14),
        pytest.param(0, 60.0, 17, marks=pytest.mark.xfail(
            strict=True, reason="false one just before a start bit misframes it")),
    ],
    ids=["edge_new", "edge_old", "edge_random_60", "edge_random_110", "false_one_before_start"],
)
def test_frames(bench, edge_policy, edge_offset, seed):
    first, second = "10110010", "01101101"
    figures = run_case(
        bench, "case=frames", f"edge_policy={edge_policy}", f"edge_offset={edge_offset}",
        f"seed={seed}", f"first_frame={first}", f"second_frame={second}",
    )
    assert int(figures["false_ones"]) > 0
    assert figures["received"] == first + second


# Scripted decisions: each multi-window step crosses in one window only, then
# every 4-window pattern once, a rejected start and a start with its edge
# window last.
CALIBRATION_SCRIPT = "0" "1" "10" "01" "001" "0100"
RECEPTION_SCRIPT = (
    "0000" "1001" "000" "1010" "00"
    "1111" + "".join(f"{value:04b}" for value in range(8)) + "00000"
    "1110" + "".join(f"{value:04b}" for value in range(8, 16)) + "0000"
)


def test_script(bench):
    script = CALIBRATION_SCRIPT + RECEPTION_SCRIPT
    figures = run_case(bench, "case=script", f"windows={script}")
    sar = expected_sar([int(c) for c in CALIBRATION_SCRIPT])
    assert sar == 0b100000
    check_calibration(figures, sar)
    bits = expected_bits([int(c) for c in RECEPTION_SCRIPT])
    assert len(bits) == 16
    assert figures["received"] == "".join(str(b) for b in bits)


def test_expected_bits():
    start = [1, 1, 1, 1]
    one, zero, tie_one, tie_zero = [0, 1, 1, 1], [1, 0, 0, 0], [0, 1, 1, 0], [1, 0, 0, 1]
    frame = start + one + zero + tie_one + tie_zero + one + one + zero + zero
    assert expected_bits([0, 1, 0, 0, 1] + frame) == [1, 0, 1, 0, 1, 1, 0, 0]
    assert expected_bits(frame[:-1]) == []


def test_expected_sar():
    assert expected_sar([0] * 13) == 63
    assert expected_sar([1] * 13) == 0
    assert expected_sar([0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 0b101110


# parser
def test_parse_pass_log():
    verdict, figures = parse_bench((CASES / "rtl_pass.log").read_text())
    assert verdict == "PASS"
    assert figures["code"] == "34"
    assert figures["done_us"] == "7.0396"


def test_parse_fail_log():
    verdict, _ = parse_bench((CASES / "rtl_fail.log").read_text())
    assert verdict == "FAIL"


@pytest.mark.parametrize("name", ["rtl_no_verdict.log", "rtl_garbled.log", "rtl_vvp_error.log"])
def test_parse_rejects(name):
    with pytest.raises(ValueError):
        parse_bench((CASES / name).read_text())


def test_parse_empty():
    with pytest.raises(ValueError):
        parse_bench("")


def test_missing_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        build_bench(tmp_path)
