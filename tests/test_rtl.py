"""Icarus smoke runs of the calibration and reception logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "rtl" / "pufra_cal_tb.sv"]

CODE_MIN = 14
CODE_MAX = 58
DECISION_WINDOWS = [1, 1, 1, 1, 3, 3, 3, 1]
NEEDED = [1, 1, 1, 1, 2, 2, 2, 1]
UP = [16, 8, 4, 2, 2, 1, 0, 0]
DOWN = [16, 8, 4, 2, 2, 1, 1, 1]

VERDICT = re.compile(r"^VERDICT (PASS|FAIL) failures=(\d+)$")
FIGURE = re.compile(r"^(\w+) = (.*)$")


def expected_code(sar):
    """Back-off by (sar - 12) / 16 rounded to nearest, then clamp; returns (code, calerr)."""
    margin = max(sar - 4, 0) // 16
    if margin > sar:
        return CODE_MIN, True
    code = sar - margin
    error = sar in (0, 63) or not CODE_MIN <= code <= CODE_MAX
    return min(max(code, CODE_MIN), CODE_MAX), error


def expected_search(crosses):
    """Up/down search; crosses(code) decides one window. Returns (trial code of each window, result)."""
    trial = 32
    codes = []
    for count, needed, up, down in zip(DECISION_WINDOWS, NEEDED, UP, DOWN):
        ones = 0
        for _ in range(count):
            codes.append(trial)
            ones += bool(crosses(trial))
        trial = max(trial - down, 0) if ones >= needed else min(trial + up, 63)
    return codes, trial


def expected_sar(windows):
    """Search result of 14 window decisions, taken in order."""
    decisions = iter(windows)
    return expected_search(lambda code: next(decisions))[1]


def expected_bits(windows):
    """Slicer reference: a start is 1, 1 and one 1 of the next two windows; 8 bits of 4 windows follow."""
    bits = []
    index = 0
    while index + 36 <= len(windows):
        if not windows[index]:
            index += 1
        elif not windows[index + 1]:
            index += 2
        elif not (windows[index + 2] or windows[index + 3]):
            index += 4
        else:
            for bit in range(1, 9):
                window = windows[index + 4 * bit:index + 4 * bit + 4]
                ones = sum(window)
                bits.append(int(ones >= 3 or (ones == 2 and window[2])))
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
    decisions = [int(value) for value in figures["window_decisions"].split()]
    assert len(decisions) == sum(DECISION_WINDOWS)
    remaining = iter(decisions)
    codes, result = expected_search(lambda trial: next(remaining))
    assert [int(value) for value in figures["trial_codes"].split()] == codes
    assert result == sar
    assert int(figures["sar_code"]) == sar
    assert int(figures["code"]) == code
    assert int(figures["calerr"]) == int(calerr)

    # EN is synchronised in one or two clocks, then 15 quench periods
    assert 7.531 < float(figures["done_us"]) <= 7.563


# expected codes of the reference itself
@pytest.mark.parametrize(
    "sar, code, calerr",
    [(37, 35, False), (28, 27, False), (44, 42, False), (15, 15, False), (14, 14, False), (13, 14, True),
     (18, 18, False), (19, 19, False), (20, 19, False), (35, 34, False), (36, 34, False), (52, 49, False),
     (62, 58, True), (61, 58, False), (63, 58, True), (0, 14, True), (3, 14, True), (58, 55, False),
     (23, 22, False)],
)
def test_expected_code(sar, code, calerr):
    assert expected_code(sar) == (code, calerr)


@pytest.mark.parametrize("threshold", [37, 15, 14, 62])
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


# Seed 17 puts a false one two windows before the second start bit, whose
# edge window is decided 0. The start rule drops it at the next window.
@pytest.mark.parametrize(
    "edge_policy, edge_offset, seed",
    [(1, 30.0, 11), (2, 95.0, 12), (0, 60.0, 13), (0, 110.0, 14), (0, 60.0, 17)],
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


# Scripted decisions: majority decisions with one and with two windows decided 1,
# then noise that must not open a frame (1 0, 1 1 0 0), every 4-window pattern
# once, and a start with its last window decided 0.
CALIBRATION_SCRIPT = "0" "1" "0" "1" "100" "011" "010" "1"
RECEPTION_SCRIPT = (
    "0000" "1001" "000" "1010" "00" "1100" "0"
    "1111" + "".join(f"{value:04b}" for value in range(8)) + "00000"
    "1110" + "".join(f"{value:04b}" for value in range(8, 16)) + "0000"
)


def run_script(bench, reception):
    figures = run_case(bench, "case=script", f"windows={CALIBRATION_SCRIPT + reception}")
    sar = expected_sar([int(c) for c in CALIBRATION_SCRIPT])
    assert sar == 42
    check_calibration(figures, sar)
    return figures


def test_script(bench):
    figures = run_script(bench, RECEPTION_SCRIPT)
    bits = expected_bits([int(c) for c in RECEPTION_SCRIPT])
    assert len(bits) == 16
    assert figures["received"] == "".join(str(b) for b in bits)


def aligned_frame(data, edges_old):
    """Windows of a start bit and 8 bits, the first window of each bit an edge window."""
    windows = []
    level = 0
    for bit in [1] + data:
        edge = level if edges_old and bit != level else bit
        windows += [edge, bit, bit, bit]
        level = bit
    return windows


# A false one in the window just before a start whose edge window is decided 1
# frames the pattern one window early. Every bit then holds one window of the
# bit before it, and an edge window decided as the old level makes a 2 to 2 tie
# that the third window decides.
def test_false_one_before_start_edges_old(bench):
    data = [0, 1, 0, 1, 0, 1, 0, 1]
    frame = aligned_frame(data, edges_old=True)
    frame[0] = 1
    reception = "0000" "1" + "".join(str(w) for w in frame) + "0000"
    figures = run_script(bench, reception)
    assert figures["received"] == "".join(str(b) for b in data)


def test_expected_bits():
    start = [1, 1, 1, 1]
    one, zero, tie_one, tie_zero = [0, 1, 1, 1], [1, 0, 0, 0], [0, 1, 1, 0], [1, 0, 0, 1]
    frame = start + one + zero + tie_one + tie_zero + one + one + zero + zero
    sent = [1, 0, 1, 0, 1, 1, 0, 0]
    assert expected_bits([0, 0, 0] + frame) == sent
    assert expected_bits(frame[:-1]) == []

    # lone noise windows 2, 3 and 4 before the start, and a pair of them
    assert expected_bits([1, 0] + frame) == sent
    assert expected_bits([0, 1, 0, 0, 0] + frame) == sent
    assert expected_bits([1, 0, 0] + frame) == sent
    assert expected_bits([1, 1, 0, 0] + frame) == sent

    # the start's first window lost, or its last
    assert expected_bits([0] + frame[1:] + [0]) == sent[:1] + expected_bits(frame[1:] + [0])[1:]
    assert expected_bits([1, 1, 1, 0] + frame[4:]) == sent


def test_expected_search():
    codes, result = expected_search(lambda code: code > 20)
    assert codes == [32, 16, 24, 20, 22, 22, 22, 20, 20, 20, 21, 21, 21, 20]
    assert result == 20
    assert expected_search(lambda code: code > 63)[1] == 63
    assert expected_search(lambda code: True)[1] == 0


def test_expected_sar():
    assert expected_sar([0] * 14) == 63
    assert expected_sar([1] * 14) == 0
    assert expected_sar([int(c) for c in CALIBRATION_SCRIPT]) == 42

    # a false crossing at the first decision is undone by the later steps
    assert expected_sar([1] + [0] * 13) == 33
    assert expected_sar([0, 1] + [0] * 12) == 49

    # one window of three is not a majority, two are
    assert expected_sar([0, 0, 0, 0] + [1, 0, 0] + [0] * 7) == 63
    assert expected_sar([1, 1, 1, 1] + [1, 1, 0] + [1] * 7) == 0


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
