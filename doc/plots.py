#!/usr/bin/env python3
"""Datasheet plots from the run folders of a whole sign-off run (make plots)."""
import argparse
import glob
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import pufra_model  # noqa: E402
import range_post  # noqa: E402
import receiver_post  # noqa: E402
import s11_post  # noqa: E402
from runs import RunError, run_figures  # noqa: E402

RUNS = "build/signoff/pufra/spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def save(figure, output, legend_axis=None):
    if legend_axis is not None:
        legend_axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def carrier_dbm(peak):
    """Available power of a source of this peak EMF behind 50 ohm."""
    return 10 * math.log10(peak ** 2 / (8 * 50) / 1e-3)


def receiver_plot(path, output):
    waves = receiver_post.read_waves(path)
    time = waves["time"]
    level = max(waves["vdd"]) / 2
    strobes = [when for when in receiver_post.rising_edges(time, waves["strobe"], level) if when > 7.5e-6]
    outputs = [1e3 * (receiver_post.value_at(time, waves["intp"], when - 1e-9)
                      - receiver_post.value_at(time, waves["intn"], when - 1e-9)) for when in strobes]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    top.plot([t * 1e6 for t in time], [1e6 * 200e-6 * value for value in waves["tx_env"]], color="tab:gray")
    top.set_ylabel("carrier, uV peak")
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.plot([t * 1e6 for t in strobes], outputs, "o", markersize=3, label="INTP - INTN before STROBE")
    for rise, bit in receiver_post.received_bits(time, waves, level):
        bottom.annotate(str(bit), (rise * 1e6, max(outputs) * 1.05), ha="center", fontsize=8, color="tab:red")
    bottom.set_xlabel("time after power-up, us")
    bottom.set_ylabel("mV")
    bottom.legend(loc="lower left", fontsize=8)
    top.set_title("Receiver at tt, -70 dBm, extracted core (red: bits on DATA at DVALID)", fontsize=9)
    save(figure, output)


def range_plot(folders, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for label, folder in folders:
        sweep = range_post.read_sweep(os.path.join(folder, range_post.FILE))
        conductance = [1e3 * range_post.resonance(sweep[code])[1] for code in range(range_post.CODES)]
        axis.plot(range(range_post.CODES), conductance, label=label)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("tail code")
    axis.set_ylabel("net conductance at resonance, mS")
    axis.set_title("Range bench, Q on, extracted core, mismatch sample 1", fontsize=9)
    save(figure, output, axis)


def s11_plot(folders, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, folder in folders:
        sweep = s11_post.read_port(os.path.join(folder, s11_post.FILE))
        frequencies = sorted({frequency for points in sweep.values() for frequency, _ in points})
        worst = {frequency: -1e9 for frequency in frequencies}
        for points in sweep.values():
            for frequency, voltage in points:
                worst[frequency] = max(worst[frequency], s11_post.s11_db(voltage))
        axis.plot([frequency / 1e6 for frequency in frequencies], [worst[f] for f in frequencies], label=corner)
    axis.axhline(-8, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("worst S11 over codes and Q, dB")
    axis.set_title("S11 bench, extracted core, every tail code with Q on and off", fontsize=9)
    save(figure, output, axis)


def level_points(patterns):
    """(dBm, bit errors) of every receiver run folder that the patterns match, from its carrier_peak."""
    points = []
    runs = sorted(run for pattern in patterns for run in glob.glob(pattern))
    for run in runs:
        match = re.search(r"carrier_peak_([0-9.eE+-]+)", os.path.basename(run))
        peak = float(match.group(1)) if match else 200e-6
        figures = run_figures(run)
        if "bit_errors" not in figures:
            raise RunError("no bit_errors in %s" % run)
        points.append((carrier_dbm(peak), figures["bit_errors"]))
    if not points:
        raise RunError("no receiver runs match %s" % " ".join(patterns))
    return sorted(points)


def level_plot(groups, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for label, style, patterns in groups:
        points = level_points(patterns)
        axis.plot([level for level, _ in points], [errors for _, errors in points], style, label=label)
    axis.set_xlabel("carrier, dBm available")
    axis.set_ylabel("bit errors of 8")
    axis.set_ylim(-0.5, 8.5)
    axis.set_title("Receiver, extracted core, one 9-bit pattern a level", fontsize=9)
    save(figure, output, axis)


def landing_shares(folder):
    """Share of each calibrated code in the model's landing distribution."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise RunError("no command.log in %s" % folder)
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("landing distribution")]
    if len(lines) != 1:
        raise RunError("%s has %d landing lines" % (path, len(lines)))
    shares = {}
    for item in lines[0].split(":", 1)[1].split(","):
        result, share = item.split(":")
        code, _ = pufra_model.back_off(int(result))
        shares[code] = shares.get(code, 0.0) + float(share)
    return shares


def code_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(CORNERS):
        for code, share in landing_shares(os.path.join(folder, "model", corner)).items():
            axis.barh(code, 0.5 * share, left=index - 0.08 - 0.5 * share, height=0.8, color="tab:gray")
        runs = sorted(glob.glob(os.path.join(folder, "receiver", corner))) + \
            sorted(glob.glob(os.path.join(folder, "receiver", corner + "_sample_*")))
        if not runs:
            raise RunError("no receiver run at %s under %s" % (corner, folder))
        for run in runs:
            code = run_figures(run).get("code")
            if code is None:
                raise RunError("no code in %s" % run)
            sample = "_sample_" in run
            axis.plot(index + 0.12, code, "x" if sample else "o", color="tab:orange" if sample else "tab:blue")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.6, len(CORNERS) - 0.4)
    axis.set_ylabel("calibrated code")
    axis.set_title("Calibrated code: receiver bench (o nominal, x mismatch samples at tt),\n"
                   "model's share of noise draws at each code (grey bars, 0.5 wide is all)", fontsize=9)
    save(figure, output)


def step_plot(folder, output):
    model, transistor = [], []
    for corner in CORNERS:
        figures = run_figures(os.path.join(folder, "model", corner), "command.log")
        for name in ("model_step_mv", "transistor_step_mv"):
            if name not in figures:
                raise RunError("no %s in the model run at %s" % (name, corner))
        model.append(figures["model_step_mv"])
        transistor.append(figures["transistor_step_mv"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    places = range(len(CORNERS))
    axis.bar([place - 0.18 for place in places], transistor, 0.36, label="transistors (extracted core)")
    axis.bar([place + 0.18 for place in places], model, 0.36, label="model")
    axis.set_xticks(list(places), CORNERS)
    axis.set_ylabel("accumulated-output step at -70 dBm, mV")
    axis.set_title("Model bench at the model's calibrated code, source noise off", fontsize=9)
    save(figure, output, axis)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, help="spec folder of a whole signoff run of signoff/pufra.toml")
    parser.add_argument("--records", default="build/sensitivity", help="folder of make sensitivity's runs")
    options = parser.parse_args(argv[1:])
    runs = options.runs
    records = options.records
    try:
        receiver_plot(os.path.join(runs, "receiver", "tt", "receiver.dat"), "doc/receiver_tt.png")
        range_plot([(corner, os.path.join(runs, "range", corner + "_sample_1")) for corner in ("ss_cold", "ss_hot")],
                   "doc/range.png")
        s11_plot([(corner, os.path.join(runs, "s11", corner)) for corner in CORNERS], "doc/s11.png")
        code_plot(runs, "doc/codes.png")
        step_plot(runs, "doc/model_step.png")
        level_plot([
            ("tt, source noise", "o-", [os.path.join(runs, "receiver", "tt"), os.path.join(records, "tt", "spec", "receiver", "*")]),
            ("tt, total noise", "s--", [os.path.join(runs, "receiver", "tt_excess_db_15*"),
                                        os.path.join(records, "tt_total", "spec", "receiver", "*")]),
            ("ss_hot, source noise", "o-", [os.path.join(runs, "receiver", "ss_hot"),
                                            os.path.join(records, "ss_hot", "spec", "receiver", "*")]),
            ("ss_hot, total noise", "s--", [os.path.join(records, "ss_hot_total*", "spec", "receiver", "*")]),
        ], "doc/levels.png")
    except (RunError, range_post.RangeError, receiver_post.WaveError, s11_post.PortError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
