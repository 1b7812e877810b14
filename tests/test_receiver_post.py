"""Known-answer cases for the receiver bench's measurement."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import receiver_post  # noqa: E402

VDD = 1.8
STEP = 10e-9
STOP = 30e-6
EN_AT = 1.0e-6
DONE_AT = 8.0e-6
START = 8.93e-6
SENT = [0, 1, 0, 1, 1, 1, 0, 1]


def square(edges, when):
    """High after each odd-numbered edge, low after each even one."""
    return VDD if sum(1 for edge in edges if edge <= when) % 2 else 0.0


def synthesize(path, received=None, code=37, calerr=False, intp_one=0.05, intp_zero=-0.02, drop=(), flipped=()):
    """Write a receiver.dat whose answer is known; windows numbered in flipped are decided against their margin."""
    bit = 2e-6
    if received is None:
        received = [(START + (slot + 1) * bit - 0.3e-6, value) for slot, value in enumerate(SENT, start=1)]
    envelope_edges = []
    level = 0
    for slot, value in enumerate([1] + SENT):
        if value != level:
            envelope_edges.append(START + slot * bit + 2e-9)
            level = value
    if level:
        envelope_edges.append(START + 9 * bit + 2e-9)
    names = ["time", "v(en)", "v(done)", "v(calerr)", "v(data)", "v(dvalid)", "v(strobe)",
             "v(xrx.intp)", "v(xrx.intn)", "v(tx_env)", "v(vdd)", "v(xrx.dec)"] + ["v(code%d)" % b for b in range(6)]
    rows = []
    count = int(STOP / STEP)
    for index in range(count):
        now = index * STEP
        phase = now % 0.5e-6
        strobe = VDD if 187.5e-9 <= phase < 250e-9 else 0.0
        envelope = 1e-4 * square(envelope_edges, now) / VDD
        window_start = now - phase
        in_one = square(envelope_edges, window_start) > 0 and square(envelope_edges, window_start + 125e-9) > 0
        intp = 0.9 + (intp_one if in_one else intp_zero) * min(phase / 187.5e-9, 1.0)
        decided = ((intp_one if in_one else intp_zero) > 0) != (round(window_start / 0.5e-6) in flipped)
        dec = VDD if strobe and decided else 0.0
        dvalid, data = 0.0, 0.0
        for when, value in received:
            if when <= now < when + 0.5e-6:
                dvalid, data = VDD, VDD * value
        codes = [VDD * ((code >> b) & 1) if now > DONE_AT else VDD * ((32 >> b) & 1) for b in range(6)]
        row = [now, VDD if now > EN_AT else 0.0, VDD if now > DONE_AT else 0.0,
               VDD if (calerr and now > DONE_AT) else 0.0, data, dvalid, strobe,
               intp, 0.9, envelope, VDD, dec] + codes
        rows.append([value for position, value in enumerate(row) if position not in drop])
    names = [name for position, name in enumerate(names) if position not in drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join("%.9e" % value for value in row) + "\n")
    write_steps(os.path.join(os.path.dirname(str(path)), "steps.dat"))
    return path


def step_times(fine=0.04e-9, coarse=0.5e-9, windows=4, wide=None):
    """Time points fine from 25 ns before each Q rise to 115 ns after it, coarse elsewhere."""
    rises = [1.5e-6 + index * 0.5e-6 for index in range(windows)]
    time, now = [], 0.0
    while now < rises[-1] + 0.3e-6:
        time.append(now)
        inside = any(rise - 25e-9 <= now < rise + 115e-9 for rise in rises)
        now += fine if inside else coarse
        if wide is not None and abs(now - wide[0]) < fine / 2:
            now += wide[1] - fine
    return rises, time


def write_steps(path, **options):
    rises, time = step_times(**options)
    with open(path, "w") as handle:
        handle.write("time v(xrx.q)\n")
        for now in time:
            high = any(rise <= now < rise + 125e-9 for rise in rises)
            handle.write("%.12e %.3f\n" % (now, VDD if high else 0.0))
    return path


def test_clean_pattern(tmp_path):
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat"))
    assert figures["bit_errors"] == 0
    assert figures["code"] == 37
    assert figures["calibration_us"] == pytest.approx(7.0, abs=0.02)
    assert figures["step_mv"] == pytest.approx(70.0, rel=0.05)


def test_step_sign_follows_intp(tmp_path):
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", intp_one=-0.02, intp_zero=0.05))
    assert figures["step_mv"] == pytest.approx(-70.0, rel=0.05)


def test_wrong_bit(tmp_path):
    received = [(START + (slot + 1) * 2e-6 - 0.3e-6, value ^ (slot == 4)) for slot, value in enumerate(SENT, start=1)]
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", received=received))
    assert figures["bit_errors"] == 1


def test_missing_and_late_bits(tmp_path):
    on_time = [(START + (slot + 1) * 2e-6 - 0.3e-6, value) for slot, value in enumerate(SENT, start=1)]
    missing = on_time[:3] + on_time[4:]
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", received=missing))
    assert figures["bit_errors"] == 1
    late = on_time[:3] + [(on_time[3][0] + 1.4e-6, on_time[3][1])] + on_time[4:]
    figures, _ = receiver_post.measure(synthesize(tmp_path / "b.dat", received=late))
    assert figures["bit_errors"] == 2


def test_nothing_received_is_all_errors(tmp_path):
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", received=[]))
    assert figures["bit_errors"] == len(SENT)


def test_calibration_time_withheld(tmp_path):
    figures, notes = receiver_post.measure(synthesize(tmp_path / "a.dat", calerr=True))
    assert "calibration_us" not in figures
    assert any("CALERR" in note for note in notes)
    figures, _ = receiver_post.measure(synthesize(tmp_path / "b.dat", code=63))
    assert "calibration_us" not in figures
    assert figures["code"] == 63


def run_script(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "receiver_post.py"), str(path)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    result = run_script(synthesize(tmp_path / "a.dat"))
    assert result.returncode == 0
    assert "bit_errors = 0" in result.stdout


def test_missing_input_fails(tmp_path):
    assert run_script(tmp_path / "absent.dat").returncode != 0


def test_missing_column_fails(tmp_path):
    assert run_script(synthesize(tmp_path / "a.dat", drop=(4,))).returncode != 0


def test_garbled_input_fails():
    assert run_script(os.path.join(ROOT, "tests", "cases", "receiver_garbled.dat")).returncode != 0


def test_run_without_pattern_gives_no_bit_errors(tmp_path):
    path = synthesize(tmp_path / "a.dat")
    lines = open(path).read().splitlines()
    column = lines[0].split().index("v(tx_env)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures, notes = receiver_post.measure(path)
    assert "bit_errors" not in figures and "step_mv" not in figures
    assert figures["code"] == 37


def test_window_decisions_counted_after_done(tmp_path):
    # DONE at 8 us, windows 16 to 59: the start bit and five ones make 24 carrier windows, the rest are quiet
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat"))
    assert (figures["quiet_windows"], figures["carrier_windows"]) == (20, 24)
    assert (figures["quiet_windows_fired"], figures["carrier_windows_missed"]) == (0, 0)


def test_fired_and_missed_windows_kept_apart(tmp_path):
    # windows 16 and 22 are quiet, 18 carries the start bit, and window 10 lies in the calibration
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", flipped=(10, 16, 22, 18)))
    assert (figures["quiet_windows_fired"], figures["carrier_windows_missed"]) == (2, 1)
    figures, _ = receiver_post.measure(synthesize(tmp_path / "b.dat", flipped=(18, 19, 20, 16)))
    assert (figures["quiet_windows_fired"], figures["carrier_windows_missed"]) == (1, 3)


def test_window_decisions_follow_dec_not_margin(tmp_path):
    # every window decided against its margin: all quiet ones fired and all carrier ones missed
    flipped = tuple(range(60))
    figures, _ = receiver_post.measure(synthesize(tmp_path / "a.dat", flipped=flipped))
    assert figures["quiet_windows_fired"] == 20 and figures["carrier_windows_missed"] == 24


def test_edge_window_counts_as_neither(tmp_path):
    path = synthesize(tmp_path / "a.dat")
    time = [0.0, 1e-9, 2e-9]
    waves = {"tx_env": [0.0, 1.0, 1.0], "strobe": [0.0, 0.0, 0.0], "dec": [0.0, 0.0, 0.0]}
    assert receiver_post.window_decisions(time, waves, 0.9, 0.0)["quiet_windows"] == 0
    waves = receiver_post.read_waves(str(path))
    envelope = waves["tx_env"]
    # the start bit's edge moved into window 18's noise interval (8.98 to 9.19 us)
    waves["tx_env"] = [1e-4 if 9.05e-6 <= when < 10.932e-6 else (0.0 if when < 10.932e-6 else value)
                       for when, value in zip(waves["time"], envelope)]
    counts = receiver_post.window_decisions(waves["time"], waves, VDD / 2, DONE_AT)
    assert (counts["quiet_windows"], counts["carrier_windows"]) == (20, 23)


def test_resolved_step_inside_windows(tmp_path):
    time, quench = receiver_post.read_steps(write_steps(tmp_path / "steps.dat"))
    assert receiver_post.resolved_step(time, quench) == pytest.approx(0.04, rel=0.01)


def test_resolved_step_finds_one_long_step(tmp_path):
    # one 0.1 ns step 60 ns after the third Q rise, and the coarse 0.5 ns steps outside are ignored
    path = write_steps(tmp_path / "steps.dat", wide=(2.5e-6 + 60e-9, 0.1e-9))
    time, quench = receiver_post.read_steps(path)
    assert receiver_post.resolved_step(time, quench) == pytest.approx(0.1, rel=0.02)


def test_resolved_step_sees_coarse_start(tmp_path):
    # fine stepping that begins only at the Q rise leaves coarse steps in the 20 ns before it
    rises, time = step_times()
    late = [now for now in time if not any(rise - 25e-9 <= now < rise for rise in rises)]
    quench = [VDD if any(rise <= now < rise + 125e-9 for rise in rises) else 0.0 for now in late]
    assert receiver_post.resolved_step(late, quench) > 0.4


def test_steps_without_quench_fail(tmp_path):
    with pytest.raises(receiver_post.WaveError):
        receiver_post.resolved_step([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0])


def test_garbled_steps_fail(tmp_path):
    path = tmp_path / "steps.dat"
    path.write_text("time v(xrx.q)\n0 0\n1e-9 zero\n2e-9 0\n")
    with pytest.raises(receiver_post.WaveError):
        receiver_post.read_steps(str(path))
    with pytest.raises(receiver_post.WaveError):
        receiver_post.read_steps(str(tmp_path / "absent.dat"))


def test_repeated_point_allowed_and_reversed_time_fails(tmp_path):
    path = tmp_path / "steps.dat"
    path.write_text("time v(xrx.q)\n0 0\n1e-9 0\n1e-9 1.8\n2e-9 1.8\n")
    time, _ = receiver_post.read_steps(str(path))
    assert time == [0.0, 1e-9, 1e-9, 2e-9]
    path.write_text("time v(xrx.q)\n0 0\n2e-9 0\n1e-9 1.8\n3e-9 1.8\n")
    with pytest.raises(receiver_post.WaveError):
        receiver_post.read_steps(str(path))


def test_script_fails_without_steps(tmp_path):
    path = synthesize(tmp_path / "a.dat")
    os.remove(tmp_path / "steps.dat")
    assert run_script(path).returncode != 0


def test_margins_follow_intp(tmp_path):
    path = synthesize(tmp_path / "a.dat")
    assert run_script(path).returncode == 0
    lines = (tmp_path / "margins.txt").read_text().splitlines()
    assert lines[0] == "code 37"
    margins = [float(line.split()[1]) for line in lines[1:]]
    assert len(margins) == 60
    assert max(margins) == pytest.approx(50.0, abs=2.0)
    assert min(margins) == pytest.approx(-20.0, abs=2.0)
