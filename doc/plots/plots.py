# ==============================================================================
# plots.py        datasheet plots from bench run folders
# ==============================================================================
# Writes tuning.png from the osc bench's tables, lock_tt.png from the loop
# bench's whole transistor run (bench loop_whole) and its model step, and
# startup_tt.png from a cold start of bench model. The PNG files in this
# folder are made by this script; each option redraws its own plot.
#
#   python3 doc/plots/plots.py [--osc DIR [DIR ...]] [--loop DIR] [--model DIR]

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))
sys.path.insert(0, str(HERE.parent.parent / "model"))
import loopmodel
import measure


def read_table(folder):
    rows = np.loadtxt(Path(folder) / "osc_table.txt")
    if rows.ndim != 2 or rows.shape != (80, 3):
        raise SystemExit(f"plots: {folder}/osc_table.txt is not 80 rows of band, vctrl, frequency")
    return rows


def tuning(folders):
    figure, axes = plt.subplots(1, len(folders), figsize=(3.2 * len(folders), 3.4), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, folder in zip(axes, folders):
        rows = read_table(folder)
        for band in range(16):
            points = rows[rows[:, 0] == band]
            axis.plot(points[:, 1], points[:, 2] / 1e9, marker=".", linewidth=0.8)
        axis.axhspan(3.9, 4.1, color="0.9", zorder=0)
        axis.set_title(Path(folder).name)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png", dpi=90)


def lock(folder):
    record = np.loadtxt(Path(folder) / "offsets.txt")
    if record.ndim != 2 or record.shape[1] != 2 or len(record) < 40:
        raise SystemExit(f"plots: {folder}/offsets.txt is not a record of reference edges and offsets")
    ref, offsets = record[:, 0], record[:, 1]
    data = measure.read_columns(Path(folder) / "closed" / "out.txt", ["ref", "fb", "vctrl", "supply"])

    # model step, its en aligned with the transistor loop's
    model = loopmodel.read_output(Path(folder) / "model_step" / "out.txt")
    enable = model["time"][np.argmax(model["en"] > 0.5)]
    start = ref[0] - (ref[1] - ref[0]) / 2
    period = ref[1] - ref[0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(ref * 1e6, offsets * 1e12, marker=".", linewidth=0.8, label="transistors")
    top.plot((model["time"] - enable + start) * 1e6, model["theta"] * period * 1e12,
             linewidth=0.8, label="model")
    top.set_xlim(ref[0] * 1e6 - 0.02, ref[-1] * 1e6)
    top.legend(fontsize=8)
    top.set_ylabel("divided minus\nreference (ps)")
    # The tank's second harmonic rides on vctrl, so each point is the mean
    # over one reference cycle.
    edges = np.searchsorted(data["time"], ref)
    means = [data["vctrl"][a:b].mean() for a, b in zip(edges[:-1], edges[1:])]
    bottom.plot(ref[:-1] * 1e6, means, marker=".", linewidth=0.8)
    bottom.set_ylabel("vctrl, cycle\nmean (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(HERE / "lock_tt.png", dpi=90)


def startup(folder):
    data = loopmodel.read_output(Path(folder) / "out.txt")
    band = sum((np.rint(data[f"band{k}"]).astype(int) << k) for k in range(4))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    top.plot(data["time"] * 1e6, data["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    middle.step(data["time"] * 1e6, band, where="post", linewidth=0.8)
    middle.set_ylabel("band")
    for name in ("hold", "en", "lock"):
        bottom.plot(data["time"] * 1e6, data[name], linewidth=0.8, label=name)
    bottom.legend(fontsize=8)
    bottom.set_xlabel("time from reset (us)")
    figure.tight_layout()
    figure.savefig(HERE / "startup_tt.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", nargs="+")
    parser.add_argument("--loop")
    parser.add_argument("--model")
    arguments = parser.parse_args()
    if not (arguments.osc or arguments.loop or arguments.model):
        parser.error("name at least one of --osc, --loop and --model")
    if arguments.osc:
        tuning(arguments.osc)
    if arguments.loop:
        lock(arguments.loop)
    if arguments.model:
        startup(arguments.model)


if __name__ == "__main__":
    main()
