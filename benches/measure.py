# ==============================================================================
# measure.py        waveform and table measurements for the benches
# ==============================================================================

from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class LockFigures:
    locked:      int
    phase_error: float
    drift:       float
    mean:        float


@dataclass(frozen=True)
class Correction:
    correct: int
    charge:  float
    move:    float


@dataclass(frozen=True)
class BandFigures:
    f_low:       float
    f_high:      float
    overlap_pct: float
    reach:       float
    monotonic:   int
    gain_signs:  dict


@dataclass(frozen=True)
class _Band:
    code:    object
    low:     float
    high:    float
    at_vmid: float
    sign:    int


# input checks

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} is not a whole number: {value!r}")
    if value < least:
        raise ValueError(f"{name} is {value}, needs at least {least}")
    return int(value)


def _series(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} is not a flat list of numbers")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _edges(values, name):
    edges = _series(values, name)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} do not increase")
    return edges


def _waveform(time, value, name):
    time  = _series(time, "time", least=2)
    value = _series(value, name, least=2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but {name} has {value.size}")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time does not increase")
    return time, value


# ngspice wrdata files

def read_columns(path, columns):
    """Vectors of a wrdata file as name -> array, with "time" first."""
    path    = Path(path)
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns) or "time" in columns:
        raise ValueError(f"column names must be distinct, non-empty and not 'time': {columns}")
    if not path.is_file():
        raise ValueError(f"{path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise ValueError(f"{path}:{number} is not a line of numbers") from None
        if len(row) != 2 * len(columns):
            raise ValueError(f"{path}:{number} has {len(row)} columns, expected {2 * len(columns)}")
        rows.append(row)

    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} rows of data, needs at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path} has time columns that disagree")

    # Equal neighbouring times are accepted because wrdata prints nine digits
    # and the solver's smallest steps near a breakpoint can round to one value.
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path} has times that do not increase")

    vectors = {"time": time}
    for k, name in enumerate(columns):
        vectors[name] = data[:, 2 * k + 1]
    return vectors


# edges and frequency

def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level on the given edge."""
    time, value = _waveform(time, value, "value")
    level = _number(level, "level")
    before, after = value[:-1], value[1:]

    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    i     = np.nonzero(found)[0]
    share = (level - value[i]) / (value[i + 1] - value[i])
    return time[i] + share * (time[i + 1] - time[i])


def frequency(time, value, level, cycles):
    """Mean frequency over the last cycles periods between rising crossings."""
    cycles = _count(cycles, "cycles")
    edges  = crossings(time, value, level, "rise")
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} rising crossings give fewer than {cycles} periods")
    return cycles / (edges[-1] - edges[-1 - cycles])


def phase_offsets(reference_edges, divided_edges):
    """Divided minus reference time of the nearest divided edge to each reference edge."""
    reference = _edges(reference_edges, "reference edges")
    divided   = _edges(divided_edges, "divided edges")

    index   = np.searchsorted(divided, reference)
    later   = np.minimum(index, divided.size - 1)
    earlier = np.maximum(index - 1, 0)
    nearer  = np.abs(divided[later] - reference) <= np.abs(divided[earlier] - reference)
    offsets = divided[np.where(nearer, later, earlier)] - reference

    if reference.size > 1:
        half_period = np.median(np.diff(reference)) / 2
        if np.any(np.abs(offsets) >= half_period):
            raise ValueError("a reference edge has no divided edge within half a period")
    return offsets


# divided clock against the tank

def counted_phase(tank_edges, times):
    """Tank cycles counted from its first rising edge, linear between edges, at each time."""
    edges = _edges(tank_edges, "tank edges")
    times = _series(times, "times")
    if edges.size < 2:
        raise ValueError("the tank record has fewer than 2 edges")
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise ValueError("a time lies outside the tank record")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def divided_counts(tank_edges, divided_edges):
    """Whole tank cycles between each pair of neighbouring divided edges.

    A count is the difference of the tank's counted phase at the two edges, so
    a tank edge that lies within a picosecond of a divided edge cannot add or
    drop a cycle.
    """
    divided = _edges(divided_edges, "divided edges")
    if divided.size < 2:
        raise ValueError("fewer than 2 divided edges")
    steps  = np.diff(counted_phase(tank_edges, divided))
    counts = np.rint(steps)
    if np.any(np.abs(steps - counts) > 0.25):
        raise ValueError("a divided period is not a whole number of tank cycles")
    return counts.astype(int)


def chain_delay(tank_edges, divided_edges, ratio, longest, resolution=0.5e-12):
    """Delay from the tank to the divided clock, from a record in which the
    tank's frequency steps.

    The delay d is the one that puts the tank's counted phase at each divided
    edge less d a whole number of ratio periods after the first. At one
    frequency, d plus any number of tank periods fits as well; across a step
    those periods take other times, so one d is left.
    """
    ratio      = _count(ratio, "ratio")
    longest    = _number(longest, "longest delay")
    resolution = _number(resolution, "resolution")
    tank       = _edges(tank_edges, "tank edges")
    divided    = _edges(divided_edges, "divided edges")
    if longest <= 0 or resolution <= 0:
        raise ValueError("the longest delay and the resolution must be positive")
    if divided.size < 3:
        raise ValueError(f"{divided.size} divided edges, needs at least 3")
    if tank.size < 2 or divided[0] - longest < tank[0] or divided[-1] > tank[-1]:
        raise ValueError("the tank record does not cover the divided edges")

    cycles = np.arange(tank.size, dtype=float)
    whole  = ratio * np.arange(divided.size)

    def residues(delay):
        return np.interp(divided - delay, tank, cycles) - whole

    def frequencies(delay):
        k = np.clip(np.searchsorted(tank, divided - delay) - 1, 0, tank.size - 2)
        return 1 / (tank[k + 1] - tank[k])

    # coarse search, then least squares on the local frequencies
    grid  = np.arange(0, longest + resolution / 2, resolution)
    table = np.interp(divided[None, :] - grid[:, None], tank, cycles) - whole
    delay = float(grid[np.argmin(np.std(table, axis=1))])
    for _ in range(3):
        residue, freq = residues(delay), frequencies(delay)
        if np.ptp(freq) < 1e-3 * np.mean(freq):
            raise ValueError("the tank's frequency does not step within the record")
        delay += float(np.cov(residue, freq, bias=True)[0, 1] / np.var(freq))

    if not 0 <= delay <= longest:
        raise ValueError(f"the delay fits at {delay:.4g} s, outside 0 to {longest:.4g} s")
    if np.ptp(residues(delay)) > 0.05:
        raise ValueError("no delay puts the divided edges whole ratio periods apart")
    return delay


# reference cycles

def cycle_bounds(reference_edges):
    """Bounds of the reference cycles centred on each edge, halfway between neighbours."""
    edges = _edges(reference_edges, "reference edges")
    if edges.size < 2:
        raise ValueError("fewer than 2 reference edges")
    middles = (edges[1:] + edges[:-1]) / 2
    return np.concatenate([[2 * edges[0] - middles[0]], middles, [2 * edges[-1] - middles[-1]]])


def window_integrals(time, value, bounds):
    """Integral of value, linear between samples, over each interval of bounds."""
    time, value = _waveform(time, value, "value")
    bounds = _edges(bounds, "bounds")
    if bounds.size < 2:
        raise ValueError("fewer than 2 bounds")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("the bounds reach outside the record")

    running = np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)])
    k       = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, time.size - 1)
    at      = np.interp(bounds, time, value)
    return np.diff(running[k] + (bounds - time[k]) * (value[k] + at) / 2)


def window_means(time, value, bounds):
    """Mean of value over each interval of bounds."""
    return window_integrals(time, value, bounds) / np.diff(_edges(bounds, "bounds"))


def step_correction(offset, charges, means, first=2, last=5):
    """Whether the pump's net charge over cycles first to last, and the mean
    control voltage from cycle 0 to cycle last, oppose a phase step.

    charges and means hold one value a reference cycle, cycle 0 being the one
    before the loop closes. A divided clock late against the reference (a
    positive offset) needs charge into the filter and a higher control voltage,
    the oscillator's gain being positive.
    """
    offset  = _number(offset, "offset")
    first   = _count(first, "first cycle")
    last    = _count(last, "last cycle", least=first)
    charges = _series(charges, "charges", least=last + 1)
    means   = _series(means, "means", least=last + 1)
    if offset == 0:
        raise ValueError("the offset is zero, so no sign corrects it")
    if charges.size != means.size:
        raise ValueError(f"{charges.size} charges against {means.size} means")

    charge  = float(np.sum(charges[first:last + 1]))
    move    = float(means[last] - means[0])
    want    = np.sign(offset)
    correct = np.sign(charge) == want and np.sign(move) == want
    return Correction(int(correct), charge, move)


# lock and settling

def lock_figures(offsets, vctrl_values, window_low, window_high, cycles=40,
                 tolerance=10e-12, drift=2e-12):
    """Lock flag, phase error, drift and mean offset over the last cycles offsets."""
    cycles    = _count(cycles, "cycles", least=2)
    offsets   = _series(offsets, "offsets", least=cycles)[-cycles:]
    vctrl     = _series(vctrl_values, "vctrl values")
    low       = _number(window_low, "window low")
    high      = _number(window_high, "window high")
    tolerance = _number(tolerance, "tolerance")
    limit     = _number(drift, "drift limit")
    if low >= high:
        raise ValueError(f"window low {low} is not below window high {high}")

    half        = cycles // 2
    mean        = offsets.mean()
    phase_error = np.max(np.abs(offsets - mean))
    wander      = abs(offsets[-half:].mean() - offsets[:half].mean())
    inside      = np.all((vctrl >= low) & (vctrl <= high))
    locked      = phase_error <= tolerance and wander < limit and inside
    return LockFigures(int(locked), float(phase_error), float(wander), float(mean))


def settling_cycle(offsets, final, tolerance):
    """First index from which every offset stays within tolerance of final."""
    offsets   = _series(offsets, "offsets")
    final     = _number(final, "final")
    tolerance = _number(tolerance, "tolerance")

    outside = np.nonzero(np.abs(offsets - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == offsets.size - 1:
        raise ValueError(f"the last offset is not within {tolerance} of {final}")
    return int(outside[-1] + 1)


def agreement(record_a, record_b, initial):
    """Largest difference of two records over their common samples, in percent of initial."""
    a       = _series(record_a, "first record")
    b       = _series(record_b, "second record")
    initial = _number(initial, "initial")
    if initial == 0:
        raise ValueError("initial is zero")

    common = min(a.size, b.size)
    return float(100 * np.max(np.abs(a[:common] - b[:common])) / abs(initial))


# power

def average_power(time, current, vdd):
    """Time-averaged power drawn from a voltage source, in watts."""
    time, current = _waveform(time, current, "current")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd is {vdd}, must be positive")

    charge = np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2
    return float(-vdd * charge / (time[-1] - time[0]))


# oscillator bands

def _band(code, points, vmid):
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"band {code} is not a list of (vctrl, freq) points") from None
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"band {code} is not a list of (vctrl, freq) points")
    if array.shape[0] < 3:
        raise ValueError(f"band {code} has {array.shape[0]} points, needs at least 3")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"band {code} holds a non-finite value")

    vctrl, freq = array[np.argsort(array[:, 0])].T
    if np.any(np.diff(vctrl) == 0):
        raise ValueError(f"band {code} repeats a control voltage")
    if np.any(freq <= 0):
        raise ValueError(f"band {code} has a non-positive frequency")
    if not vctrl[0] <= vmid <= vctrl[-1]:
        raise ValueError(f"vmid {vmid} lies outside band {code} ({vctrl[0]} to {vctrl[-1]} V)")
    if freq.min() == freq.max():
        raise ValueError(f"band {code} does not tune")

    steps = np.diff(freq)
    sign  = 1 if np.all(steps > 0) else -1 if np.all(steps < 0) else 0
    return _Band(code, freq.min(), freq.max(), float(np.interp(vmid, vctrl, freq)), sign)


def _overlap_pct(lower, upper):
    shared   = min(lower.high, upper.high) - max(lower.low, upper.low)
    narrower = min(lower.high - lower.low, upper.high - upper.low)
    return 100 * max(shared, 0.0) / narrower


def band_figures(table, vmid):
    """Coverage, overlap, reach and monotonicity of a band -> [(vctrl, freq)] table."""
    if not isinstance(table, Mapping) or len(table) < 2:
        raise ValueError("the band table needs at least 2 bands")
    vmid  = _number(vmid, "vmid")
    bands = sorted((_band(code, points, vmid) for code, points in table.items()),
                   key=lambda band: (band.low + band.high) / 2)

    overlaps = [_overlap_pct(lower, upper) for lower, upper in zip(bands, bands[1:])]
    reaches  = [min(band.high - band.at_vmid, band.at_vmid - band.low) for band in bands]
    return BandFigures(
        f_low       = float(min(band.low for band in bands)),
        f_high      = float(max(band.high for band in bands)),
        overlap_pct = float(min(overlaps)),
        reach       = float(min(reaches)),
        monotonic   = int(all(band.sign != 0 for band in bands)),
        gain_signs  = {band.code: band.sign for band in bands},
    )
