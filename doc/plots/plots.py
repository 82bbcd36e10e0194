# ==============================================================================
# plots.py        datasheet plots from bench run folders
# ==============================================================================
# Writes tuning.png from the osc bench's tables, lock_tt.png from the loop
# bench's whole transistor run (bench loop_whole) and its model step,
# startup_tt.png from a cold start of bench model, and quad_spread.png from
# bench divider's mismatch samples, whose table it prints. --shift prints the
# table of each band's frequency at vmid from pairs of osc runs, the schematic
# first. The PNG files in this folder are made by this script; each option
# redraws its own plot.
#
#   python3 doc/plots/plots.py [--osc DIR [DIR ...]] [--loop DIR] [--model DIR]
#                              [--divider DIR] [--shift DIR DIR [DIR DIR ...]]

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
import divider_post
import loopmodel
import measure

CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot_low")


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


def printed_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in divider_post.SPREAD_NAMES + ["quad_err_deg"]:
            figures[name.strip()] = float(value.split()[0])
    return figures


def spread(folder):
    """Spacing errors and duty cycles of every sample at each corner of a run
    of bench divider (signoff sim ... divider --samples 30)."""
    runs = Path(folder) / "spec" / "divider"
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    # The four spacings of a sample add up to 360 degrees, so their errors'
    # mean is zero and is not printed.
    print("| Corner | Samples | Spacing error sigma (deg) | Worst (deg) | "
          "Duty mean (%) | Sigma (%) | Lowest (%) | Highest (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        logs = sorted(runs.glob(f"{corner}_sample_*/post.log"))
        if not logs:
            raise SystemExit(f"plots: no samples of corner {corner} under {runs}")
        samples = [printed_figures(log) for log in logs]
        figures = divider_post.sample_spread(samples)
        print(f"| {corner} | {figures['samples']} of {len(samples)} | "
              f"{figures['spacing_sigma']:.2f} | {figures['spacing_worst']:.2f} | "
              f"{figures['duty_mean']:.2f} | {figures['duty_sigma']:.2f} | "
              f"{figures['duty_low']:.2f} | {figures['duty_high']:.2f} |")
        left.hist(figures["errors"], bins=24, histtype="step", label=corner)
        right.hist(figures["duties"], bins=24, histtype="step", label=corner)
    left.set_xlabel("spacing less 90 degrees")
    right.set_xlabel("duty cycle (%)")
    left.set_ylabel("spacings or phases")
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "quad_spread.png", dpi=90)


def at_vmid(folder, vmid):
    rows = read_table(folder)
    return [measure._band(band, [(v, f) for _, v, f in rows[rows[:, 0] == band]], vmid).at_vmid
            for band in range(16)]


def shift(folders, vdd=1.8):
    """Band frequencies at vmid, schematic against extraction, corner by
    corner; each pair of folders is one corner's two osc runs."""
    if len(folders) % 2:
        raise SystemExit("plots: --shift takes pairs of folders, the schematic first")
    pairs = list(zip(folders[::2], folders[1::2]))
    supplies = {"tt": 1.80, "slow": 1.71, "fast": 1.89, "slow_cold": 1.71}
    columns = []
    for schematic, extracted in pairs:
        corner = Path(extracted).name
        if corner not in supplies or Path(schematic).name != corner:
            raise SystemExit(f"plots: {schematic} and {extracted} are not one corner's runs")
        vmid = supplies[corner] / 2
        columns.append((corner, at_vmid(schematic, vmid), at_vmid(extracted, vmid)))
    print("| Band | " + " | ".join(f"{corner} schematic (GHz) | {corner} extracted (GHz) | "
                                    f"{corner} shift (MHz)" for corner, _, _ in columns) + " |")
    print("|---" * (1 + 3 * len(columns)) + "|")
    for band in range(16):
        cells = [f"{a[band] / 1e9:.3f} | {b[band] / 1e9:.3f} | {(b[band] - a[band]) / 1e6:+.0f}"
                 for _, a, b in columns]
        print(f"| {band:04b} | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc", nargs="+")
    parser.add_argument("--loop")
    parser.add_argument("--model")
    parser.add_argument("--divider")
    parser.add_argument("--shift", nargs="+")
    arguments = parser.parse_args()
    if not (arguments.osc or arguments.loop or arguments.model or arguments.divider
            or arguments.shift):
        parser.error("name at least one of --osc, --loop, --model, --divider and --shift")
    if arguments.osc:
        tuning(arguments.osc)
    if arguments.loop:
        lock(arguments.loop)
    if arguments.model:
        startup(arguments.model)
    if arguments.divider:
        spread(arguments.divider)
    if arguments.shift:
        shift(arguments.shift)


if __name__ == "__main__":
    main()
