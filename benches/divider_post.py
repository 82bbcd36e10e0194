# ==============================================================================
# divider_post.py        phase figures and feed edge count of the divider
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import crossings, read_columns

CYCLES  = 5
COLUMNS = ("supply", "clock", "clk_i", "clk_q", "clk_ib", "clk_qb", "fbclk", "dummyclk")
PHASES  = COLUMNS[2:6]
SPACINGS = (("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"))
FEEDS   = COLUMNS[6:]
DATA    = "phases.txt"

# Printed when the phases give no figures. A phase that does not toggle has no
# spacing or duty cycle, so these values lie outside every row's range.
NO_QUAD_ERR = 360.0
NO_DUTY_MIN = 0.0
NO_DUTY_MAX = 100.0


@dataclass(frozen=True)
class PhaseFigures:
    quad_err_deg: float
    duty_min_pct: float
    duty_max_pct: float
    f_clock:      float
    edge:         float
    start:        float
    spacings:     tuple
    duties:       tuple


@dataclass(frozen=True)
class FeedFigures:
    misses: int
    edges:  int
    ratio:  float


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

    means = np.array(duties).reshape(len(PHASES), cycles).mean(axis=1)
    return PhaseFigures(quad_err, min(duties), max(duties), f_clock, edge, table[0, 0],
                        tuple(float(value) for value in spacing.mean(axis=0)),
                        tuple(float(value) for value in means))


# feed and dummy outputs

def tank_ticks(time, clock):
    """Rising and falling tank crossings in turn, from the first rise."""
    rises = crossings(time, clock, 0.0, "rise")
    falls = crossings(time, clock, 0.0, "fall")
    ticks = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise ValueError(f"the tank falls {inside.size} times in its period from {rise:.6e} s")
        ticks += [rise, inside[0]]
    ticks = np.array(ticks + list(rises[-1:]))

    halves = np.diff(ticks)
    if halves.size and np.any(np.abs(halves / np.median(halves) - 1) > 0.5):
        raise ValueError(f"the tank's half periods run from {halves.min():.3e} to {halves.max():.3e} s")
    return ticks


def window_start(ticks, start=None, cycles=CYCLES):
    """Index in ticks of the tank rise that begins the measured cycles."""
    halves = 4 * cycles
    last   = (len(ticks) - 1) // 2 * 2

    # The measured cycles are 2 x cycles whole tank periods from the first tank
    # rise inside the phases' window, less the cut of feed_count, so they lie
    # on the phases' output periods to within one and a half tank periods.
    # Where the phases give no window, they end two tank periods before the
    # last tank rise, as the phases hold back one output period.
    if start is None:
        first = last - halves - 4
    else:
        first = 2 * int(np.searchsorted(ticks[0::2], start))

    # Three half periods before it are needed for the cut of feed_count.
    if first < 3 or first + halves > last:
        raise ValueError(f"the tank has {last // 2 + 1} rising crossings, too few for "
                         f"{2 * cycles} measured periods")
    return first


def feed_count(edges, ticks, first, cycles=CYCLES):
    """Slots of two tank periods without exactly one edge, and tank periods per edge."""
    ticks  = np.asarray(ticks, dtype=float)
    edges  = np.asarray(edges, dtype=float)
    halves = 4 * cycles
    if ticks.ndim != 1 or not np.all(np.isfinite(ticks)) or np.any(np.diff(ticks) <= 0):
        raise ValueError("the tank crossings do not increase")
    if first % 2 or first < 3 or first + halves >= ticks.size:
        raise ValueError(f"the measured cycles from tank crossing {first} do not lie in the "
                         f"{ticks.size} crossings")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the output edges do not increase")

    # The slots are cut two half periods away from the half period that holds
    # most of the output's edges, so that a steady output never has an edge on
    # a cut. The cut moves the window back by up to one and a half tank periods.
    position = np.searchsorted(ticks, edges, side="right") - 1
    steady   = position[(position >= first) & (position < first + halves)] - first
    common   = int(np.argmax(np.bincount(steady % 4, minlength=4)))
    begin    = first - (2 - common) % 4
    inside   = position[(position >= begin) & (position < begin + halves)] - begin
    counts   = np.bincount(inside // 4, minlength=cycles)

    misses = int(np.sum(counts != 1))
    ratio  = 2 * cycles / inside.size if inside.size else math.nan
    return FeedFigures(misses, int(inside.size), ratio)


def logic_edges(time, wave, supply, edge):
    """Times at which a wave passes 80% of the supply from under 20%, or the reverse."""
    low, high = 0.2 * supply, 0.8 * supply
    if edge == "rise":
        arm, fire, armed = crossings(time, wave, low, "fall"), crossings(time, wave, high, "rise"), wave[0] < low
    else:
        arm, fire, armed = crossings(time, wave, high, "rise"), crossings(time, wave, low, "fall"), wave[0] > high

    # A swing that only straddles mid-supply does not clock the divide-by-16,
    # so only a transition from one logic level to the other counts.
    edges = []
    for moment, fires in sorted([(moment, False) for moment in arm] + [(moment, True) for moment in fire]):
        if not fires:
            armed = True
        elif armed:
            edges.append(moment)
            armed = False
    return np.array(edges)


def toggles(time, wave, supply, start, stop):
    """Whether a wave goes from one logic level to the other both ways between start and stop."""
    return all(np.any((edges >= start) & (edges <= stop))
               for edges in (logic_edges(time, wave, supply, edge) for edge in ("rise", "fall")))


# one sample

def sample_figures(waves, cycles=CYCLES):
    """Printed figures of one sample in order, and the messages for stderr."""
    time     = waves["time"]
    supply   = _supply(waves["supply"])
    ticks    = tank_ticks(time, waves["clock"])
    messages = []

    try:
        phases = phase_figures(time, waves, cycles)
    except ValueError as error:
        phases, reason = None, str(error)

    first = window_start(ticks, phases.start if phases else None, cycles)
    start, stop = ticks[first], ticks[first + 4 * cycles]
    feeds = {name: feed_count(logic_edges(time, waves[name], supply, "rise"), ticks, first, cycles)
             for name in FEEDS}

    if phases:
        figures = {"quad_err_deg": phases.quad_err_deg,
                   "duty_min_pct": phases.duty_min_pct,
                   "duty_max_pct": phases.duty_max_pct,
                   "f_osc_ghz":    phases.f_clock / 1e9,
                   "edge_ps":      phases.edge * 1e12}
        # each spacing and duty cycle over the measured periods, for the
        # spread over samples
        for (name, following), value in zip(SPACINGS, phases.spacings):
            figures[f"spacing_{name}_{following}_deg"] = value
        for name, value in zip(PHASES, phases.duties):
            figures[f"duty_{name[4:]}_pct"] = value
    else:
        silent = [name for name in PHASES
                  if not toggles(time, waves[name], supply, start, stop)]
        if silent:
            why = f"{', '.join(silent)} did not toggle in the measured cycles"
        else:
            why = f"the phases toggle but give no figures ({reason})"
        messages.append(f"divider_post: {why}, so quad_err_deg, duty_min_pct and duty_max_pct "
                        f"read {NO_QUAD_ERR:g}, {NO_DUTY_MIN:g} and {NO_DUTY_MAX:g}")
        figures = {"quad_err_deg": NO_QUAD_ERR,
                   "duty_min_pct": NO_DUTY_MIN,
                   "duty_max_pct": NO_DUTY_MAX,
                   "f_osc_ghz":    2 * cycles / (stop - start) / 1e9}

    span = (time >= start) & (time <= stop)
    for name, feed in feeds.items():
        if feed.misses:
            messages.append(f"divider_post: {name} missed {feed.misses} of {cycles} measured cycles, "
                            f"with {feed.edges} rising edges from 20 to 80% of the supply in "
                            f"{2 * cycles} tank periods, swinging {waves[name][span].min():.3f} to "
                            f"{waves[name][span].max():.3f} V")
    figures["feed_misses"] = sum(feed.misses for feed in feeds.values())
    figures["feed_ratio"]  = feeds["fbclk"].ratio
    figures["dummy_ratio"] = feeds["dummyclk"].ratio
    return figures, messages


# spread over samples

SPREAD_NAMES = ([f"spacing_{name}_{following}_deg" for name, following in SPACINGS] +
                [f"duty_{name[4:]}_pct" for name in PHASES])


def sample_spread(samples):
    """Mean, sigma and worst of the spacing errors and duty cycles over the
    samples' printed figures, with the errors and duty cycles themselves. A
    sample whose phases gave no figures is counted apart; one with some of
    them only is an error."""
    errors, duties, still = [], [], 0
    for number, figures in enumerate(samples, 1):
        found = [name for name in SPREAD_NAMES if name in figures]
        if not found:
            still += 1
            continue
        if len(found) != len(SPREAD_NAMES):
            missing = sorted(set(SPREAD_NAMES) - set(found))
            raise ValueError(f"sample {number} lacks {', '.join(missing)}")
        errors += [figures[name] - 90 for name in SPREAD_NAMES[:4]]
        duties += [figures[name] for name in SPREAD_NAMES[4:]]
    if not errors:
        raise ValueError(f"none of the {len(samples)} samples gave phase figures")
    errors, duties = np.array(errors), np.array(duties)
    return {"samples": len(samples) - still, "still": still, "errors": errors, "duties": duties,
            "spacing_mean": float(errors.mean()), "spacing_sigma": float(errors.std(ddof=1)),
            "spacing_worst": float(np.max(np.abs(errors))),
            "duty_mean": float(duties.mean()), "duty_sigma": float(duties.std(ddof=1)),
            "duty_low": float(duties.min()), "duty_high": float(duties.max())}


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        vectors = read_columns(Path(folder) / DATA, COLUMNS)
        figures, messages = sample_figures(vectors)
    except (ValueError, OSError) as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for message in messages:
        print(message, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
