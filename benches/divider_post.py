# ==============================================================================
# divider_post.py        quadrature, duty and edges of the four phases
# ==============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import crossings, read_columns

CYCLES  = 5
COLUMNS = ("supply", "clock", "clk_i", "clk_q", "clk_ib", "clk_qb")
PHASES  = COLUMNS[2:]
DATA    = "phases.txt"


@dataclass(frozen=True)
class PhaseFigures:
    quad_err_deg: float
    duty_min_pct: float
    duty_max_pct: float
    f_clock:      float
    edge:         float


def _single(edges, start, stop, what):
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size != 1:
        raise ValueError(f"{what} has {inside.size} edges between {start:.6e} and {stop:.6e} s, expected 1")
    return inside[0]


def _supply(values):
    supply = float(np.median(values))
    if not np.isfinite(supply) or supply <= 0:
        raise ValueError(f"supply column reads {supply} V")
    if np.ptp(values) > 0.01 * supply:
        raise ValueError("supply column is not constant")
    return supply


def _edge_times(time, wave, low, high, centres, edge):
    """Worst low-to-high transition time around each centre crossing."""
    first  = crossings(time, wave, low if edge == "rise" else high, edge)
    second = crossings(time, wave, high if edge == "rise" else low, edge)
    worst  = 0.0
    for centre in centres:
        before = first[first <= centre]
        after  = second[second >= centre]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"clk_i {edge} at {centre:.6e} s has no 20 to 80% crossings around it")
        worst = max(worst, after[0] - before[-1])
    return worst


def phase_figures(time, waves, cycles=CYCLES):
    """Figures over the last cycles whole periods of clk_i, one period held back."""
    supply = _supply(waves["supply"])
    level  = supply / 2
    rises  = {name: crossings(time, waves[name], level, "rise") for name in PHASES}
    falls  = {name: crossings(time, waves[name], level, "fall") for name in PHASES}

    # The held-back period gives every phase's next rising edge.
    starts = rises["clk_i"]
    if starts.size < cycles + 2:
        raise ValueError(f"clk_i has {starts.size} rising edges, needs {cycles + 2}")
    first = starts.size - cycles - 2

    # rising edges of each phase, one row a period
    table = []
    for k in range(first, starts.size - 1):
        row = [starts[k]]
        for name in PHASES[1:]:
            row.append(_single(rises[name], starts[k], starts[k + 1], f"{name} rising"))
        row.append(starts[k + 1])
        if np.any(np.diff(row) <= 0):
            raise ValueError(f"phases out of order in the period from {starts[k]:.6e} s")
        table.append(row)
    table = np.array(table)

    # spacing from I to Q, Q to Ib, Ib to Qb and Qb to the next I
    periods  = table[:cycles, -1] - table[:cycles, 0]
    spacing  = 360 * np.diff(table[:cycles], axis=1) / periods[:, None]
    quad_err = float(np.max(np.abs(spacing - 90)))

    # duty of each phase from its own rising edges
    duties = []
    for column, name in enumerate(PHASES):
        for k in range(cycles):
            rise, next_rise = table[k, column], table[k + 1, column]
            fall = _single(falls[name], rise, next_rise, f"{name} falling")
            duties.append(100 * (fall - rise) / (next_rise - rise))

    # clock frequency over the same periods
    start, stop = table[0, 0], table[cycles, 0]
    f_out   = cycles / (stop - start)
    clock   = crossings(time, waves["clock"], 0.0, "rise")
    clock   = clock[(clock >= start) & (clock <= stop)]
    if clock.size < 2:
        raise ValueError("the input clock has fewer than two rising crossings in the measured periods")
    f_clock = (clock.size - 1) / (clock[-1] - clock[0])
    if abs(f_clock / (2 * f_out) - 1) > 1e-3:
        raise ValueError(f"clk_i runs at {f_out:.6e} Hz, not half the clock's {f_clock:.6e} Hz")

    # 20 to 80% edges of clk_i
    low, high = 0.2 * supply, 0.8 * supply
    centres_r = table[:cycles, 0]
    centres_f = np.array([_single(falls["clk_i"], table[k, 0], table[k + 1, 0], "clk_i falling")
                          for k in range(cycles)])
    edge = max(_edge_times(time, waves["clk_i"], low, high, centres_r, "rise"),
               _edge_times(time, waves["clk_i"], low, high, centres_f, "fall"))

    return PhaseFigures(quad_err, min(duties), max(duties), f_clock, edge)


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        vectors = read_columns(Path(folder) / DATA, COLUMNS)
        figures = phase_figures(vectors["time"], vectors)
    except (ValueError, OSError) as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1

    print(f"quad_err_deg = {figures.quad_err_deg:.6g}")
    print(f"duty_min_pct = {figures.duty_min_pct:.6g}")
    print(f"duty_max_pct = {figures.duty_max_pct:.6g}")
    print(f"f_osc_ghz = {figures.f_clock / 1e9:.6g}")
    print(f"edge_ps = {figures.edge * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
