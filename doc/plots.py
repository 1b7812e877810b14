#!/usr/bin/env python3
"""Datasheet plots from the run folders of a whole sign-off run (make plots)."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import range_post  # noqa: E402
import receiver_post  # noqa: E402

RUNS = "build/signoff/pufra/spec"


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
    figure.tight_layout()
    figure.savefig(output, dpi=90)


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
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--receiver", default=os.path.join(RUNS, "receiver", "tt", "receiver.dat"))
    parser.add_argument("--range-folders", nargs=2, metavar=("SS_COLD", "SS_HOT"),
                        default=[os.path.join(RUNS, "range", corner + "_sample_1") for corner in ("ss_cold", "ss_hot")])
    options = parser.parse_args(argv[1:])
    receiver_plot(options.receiver, "doc/receiver_tt.png")
    range_plot(list(zip(("ss_cold", "ss_hot"), options.range_folders)), "doc/range.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
