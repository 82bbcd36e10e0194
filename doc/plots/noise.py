# ==============================================================================
# noise.py        generates phase_noise.png from bench noise
# ==============================================================================

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE   = Path(__file__).resolve().parent
RECORD = HERE.parent.parent / "build" / "signoff" / "ducq4" / "spec" / "noise" / "tt" / "noise_budget.json"

CURVES = (
    ("oscillator", "osc_",      "C0"),
    ("pump",       "pump",      "C1"),
    ("R1",         "filter_r1", "C2"),
    ("R3",         "filter_r3", "C4"),
    ("reference",  "reference", "C3"),
    ("dividers",   "divider_",  "C5"),
)


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        if record["bench"] != "noise":
            raise ValueError(f"written by bench {record['bench']}, not bench noise")
        offsets = np.asarray(record["offsets"], dtype=float)
        ssb = {name: np.asarray(values, dtype=float) for name, values in record["ssb"].items()}
        free = {name: np.asarray(values, dtype=float) for name, values in record["free"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"noise plot: {path} is not a noise budget: {error}")
    for kind, curves in (("closed loop", ssb), ("open loop", free)):
        for name, values in curves.items():
            if values.shape != offsets.shape or not np.all(np.isfinite(values)):
                sys.exit(f"noise plot: {name}, {kind}, does not match the offsets")
    return offsets, ssb, free


def power(curves):
    return sum(10 ** (values / 10) for values in curves)


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: python3 doc/plots/noise.py [RUN/noise_budget.json of bench noise]")
    offsets, ssb, free = load(sys.argv[1] if len(sys.argv) == 2 else RECORD)

    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for label, prefix, colour in CURVES:
        chosen = [values for name, values in ssb.items() if name.startswith(prefix)]
        if not chosen:
            sys.exit(f"noise plot: no {label} curve in the budget")
        axis.semilogx(offsets, 10 * np.log10(power(chosen)), color=colour, label=label)
    axis.semilogx(offsets, 10 * np.log10(power(ssb.values())), color="k", linewidth=2, label="total")
    axis.semilogx(offsets, 10 * np.log10(power(free.values())), color="C0", linestyle="--",
                  linewidth=0.8, label="oscillator, open loop")

    axis.set_xlim(offsets[0], offsets[-1])
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Output phase noise by source at tt (estimate)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise.png", dpi=90)


if __name__ == "__main__":
    main()
