# ==============================================================================
# test_measure.py        known-answer tests of the measurement library
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (agreement, average_power, band_figures, chain_delay, counted_phase,
                     crossings, cycle_bounds, divided_counts, frequency, lock_figures,
                     phase_offsets, read_columns, settling_cycle, step_correction,
                     window_integrals, window_means)

F_OSC  = 4.0e9
PERIOD = 1 / F_OSC
T_REF  = 8e-9
VMID   = 0.85


def sine(cycles=20, steps=50, phase=0.0):
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    return time, np.sin(2 * np.pi * F_OSC * time + phase)


def line_band(centre, span, vctrl=(0.4, 0.625, 0.85, 1.075, 1.3)):
    vctrl = np.array(vctrl)
    return list(zip(vctrl, (centre + span * (vctrl - VMID) / 0.9) * 1e9))


# read_columns

def write_wrdata(path, rows, header=""):
    text = header + "".join(" ".join(f"{x:.8e}" for x in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def test_read_columns_pairs_names_with_values(tmp_path):
    rows = [(t, 1 + t, t, 2 - t) for t in (0.0, 1e-12, 2e-12)]
    path = write_wrdata(tmp_path / "plain.txt", rows)
    data = read_columns(path, ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"] == pytest.approx([1, 1 + 1e-12, 1 + 2e-12])
    assert data["v(b)"] == pytest.approx([2, 2 - 1e-12, 2 - 2e-12])


def test_read_columns_accepts_header(tmp_path):
    rows = [(t, 5 * t, t, -t) for t in (0.0, 1.0, 2.0)]
    path = write_wrdata(tmp_path / "named.txt", rows, " time v(a) time v(b)\n")
    assert read_columns(path, ["a", "b"])["b"] == pytest.approx([0, -1, -2])


@pytest.mark.parametrize("body", [
    "0 1 0 2\n1 1 1 x\n",
    "0 1 0 2\n1 1 1\n",
    "0 1 0 2\n1 1 2 2\n",
    "0 1 0 2\n1 1 1 nan\n",
    "1 1 1 2\n0 1 0 2\n",
    "0 1 0 2\n",
    "",
])
def test_read_columns_rejects_garbled(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(ValueError):
        read_columns(path, ["a", "b"])


def test_read_columns_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_columns(tmp_path / "absent.txt", ["a"])


# crossings and frequency

def test_crossings_tell_rise_from_fall():
    time, value = sine()
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert rise[:3] == pytest.approx(np.array([1, 2, 3]) * PERIOD, abs=0.1e-12)
    assert fall[:3] == pytest.approx(np.array([0.5, 1.5, 2.5]) * PERIOD, abs=0.1e-12)


def test_crossings_reject_bad_edge_and_input():
    time, value = sine()
    with pytest.raises(ValueError):
        crossings(time, value, 0.0, "up")
    with pytest.raises(ValueError):
        crossings(time, value[:-1], 0.0, "rise")
    with pytest.raises(ValueError):
        crossings([], [], 0.0, "rise")


def test_frequency_of_sine():
    time, value = sine(phase=0.3)
    assert frequency(time, value, 0.0, 10) == pytest.approx(F_OSC, rel=1e-3)


def test_frequency_needs_enough_cycles():
    time, value = sine(cycles=5)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, 10)


# phase offsets

def test_phase_offsets_sign_follows_lag():
    reference = np.arange(10) * T_REF
    assert phase_offsets(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert phase_offsets(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_phase_offsets_pick_nearest_edge():
    reference = np.arange(1, 5) * T_REF
    divided   = np.concatenate([reference - 100e-12, reference + T_REF / 4])
    assert phase_offsets(reference, np.sort(divided)) == pytest.approx(np.full(4, -100e-12))


def test_phase_offsets_reject_empty_and_unpaired():
    reference = np.arange(10) * T_REF
    with pytest.raises(ValueError):
        phase_offsets([], reference)
    with pytest.raises(ValueError):
        phase_offsets(reference, [])
    with pytest.raises(ValueError):
        phase_offsets(reference, reference[::2])


# divided clock against the tank

def stepped_tank(step_at=20e-9, low=3.95e9, high=4.05e9, stop=60e-9):
    """Rising edges of a tank that steps from low to high, and its phase as a function."""
    def phase(t):
        t = np.asarray(t, dtype=float)
        return np.where(t < step_at, low * t, low * step_at + high * (t - step_at))

    def time_of(cycles):
        cycles = np.asarray(cycles, dtype=float)
        return np.where(cycles < low * step_at, cycles / low,
                        step_at + (cycles - low * step_at) / high)

    return time_of(np.arange(1, int(phase(stop)))), time_of


def divided_after(time_of, delay, start=40.3, periods=7, ratio=32):
    return time_of(start + ratio * np.arange(periods)) + delay


def test_counted_phase_between_edges():
    edges = np.arange(5) * PERIOD + 1e-9
    assert counted_phase(edges, [1e-9, 1e-9 + 2.5 * PERIOD]) == pytest.approx([0, 2.5])
    with pytest.raises(ValueError):
        counted_phase(edges, [0.5e-9])


def test_divided_counts_whole_cycles():
    tank = np.arange(200) * PERIOD
    divided = tank[[5, 37, 69, 101, 134]] + 120e-12
    assert list(divided_counts(tank, divided)) == [32, 32, 32, 33]
    # A tank edge 0.1 ps from a divided edge does not move a count.
    assert list(divided_counts(tank, tank[[5, 37, 69]] + 0.1e-12)) == [32, 32]


def test_divided_counts_reject_garbled():
    tank = np.arange(200) * PERIOD
    with pytest.raises(ValueError):
        divided_counts(tank, tank[[5, 37]] + [0, PERIOD / 2])
    with pytest.raises(ValueError):
        divided_counts(tank, [tank[5]])
    with pytest.raises(ValueError):
        divided_counts(tank, tank[[37, 5]])
    with pytest.raises(ValueError):
        divided_counts(tank[:50], tank[[5, 69]])


@pytest.mark.parametrize("delay", [437e-12, 437e-12 + 250e-12, 95e-12])
def test_chain_delay_of_stepped_tank(delay):
    tank, time_of = stepped_tank()
    divided = divided_after(time_of, delay)
    assert chain_delay(tank, divided, 32, 2e-9) == pytest.approx(delay, abs=0.05e-12)


def test_chain_delay_step_either_way():
    tank, time_of = stepped_tank(low=4.05e9, high=3.95e9)
    assert chain_delay(tank, divided_after(time_of, 300e-12), 32, 2e-9) == pytest.approx(
        300e-12, abs=0.05e-12)


def test_chain_delay_rejects_record_without_step_or_whole_periods():
    tank, time_of = stepped_tank(low=4e9, high=4e9)
    with pytest.raises(ValueError):
        chain_delay(tank, divided_after(time_of, 437e-12), 32, 2e-9)
    tank, time_of = stepped_tank()
    divided = divided_after(time_of, 437e-12)
    with pytest.raises(ValueError):
        chain_delay(tank, np.delete(divided, 3), 32, 2e-9)
    with pytest.raises(ValueError):
        chain_delay(tank, divided, 16, 2e-9)
    with pytest.raises(ValueError):
        chain_delay(tank, divided[:2], 32, 2e-9)
    with pytest.raises(ValueError):
        chain_delay(tank[tank > 12e-9], divided, 32, 2e-9)


# reference cycles

def test_cycle_bounds_centre_each_edge():
    edges = 3e-9 + np.arange(4) * T_REF
    assert cycle_bounds(edges) == pytest.approx(3e-9 + (np.arange(5) - 0.5) * T_REF)
    with pytest.raises(ValueError):
        cycle_bounds([3e-9])


def test_window_integrals_of_pulses():
    # 100 uA for 100 ps in cycle 1 and -50 uA for 200 ps in cycle 3
    time = np.array([0, 10, 10.001, 10.1, 10.101, 26, 26.001, 26.2, 26.201, 40]) * 1e-9
    value = np.array([0, 0, 100, 100, 0, 0, -50, -50, 0, 0]) * 1e-6
    bounds = (np.arange(5) * 8 + 2) * 1e-9
    charges = window_integrals(time, value, bounds)
    assert charges * 1e15 == pytest.approx([0, 10.0, 0, -10.0], abs=0.02)
    assert window_means(time, time * 1.0, [0, 1e-9, 3e-9]) == pytest.approx([0.5e-9, 2e-9])


def test_window_integrals_reject_bounds_outside_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        window_integrals(time, time, [-1e-9, 5e-9])
    with pytest.raises(ValueError):
        window_integrals(time, time, [5e-9, 2e-9])
    with pytest.raises(ValueError):
        window_integrals(time, time[:-1], [1e-9, 2e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_step_correction_of_either_step(sign):
    charges = sign * np.array([0, 30, 25, 20, 15, 10, 5]) * 1e-15
    means = 0.9 + sign * np.array([0, 0.5, 1.0, 1.4, 1.7, 1.9, 2.0]) * 1e-3
    result = step_correction(sign * 100e-12, charges, means)
    assert result.correct == 1
    assert result.charge == pytest.approx(sign * 70e-15)
    assert result.move == pytest.approx(sign * 1.9e-3)
    assert step_correction(-sign * 100e-12, charges, means).correct == 0


@pytest.mark.parametrize("which", ["charge", "move"])
def test_step_correction_needs_both_signs(which):
    charges = np.array([0, 30, 25, 20, 15, 10]) * 1e-15
    means = 0.9 + np.array([0, 0.5, 1.0, 1.4, 1.7, 1.9]) * 1e-3
    if which == "charge":
        charges[2:6] = -charges[2:6]
    else:
        means[5] = 0.899
    assert step_correction(100e-12, charges, means).correct == 0


def test_step_correction_rejects_garbled():
    with pytest.raises(ValueError):
        step_correction(0.0, np.ones(6), np.ones(6))
    with pytest.raises(ValueError):
        step_correction(100e-12, np.ones(5), np.ones(5))
    with pytest.raises(ValueError):
        step_correction(100e-12, np.ones(6), np.ones(7))
    with pytest.raises(ValueError):
        step_correction(100e-12, [1, 2, "x", 4, 5, 6], np.ones(6))


# lock figures

def test_lock_figures_of_steady_offsets():
    offsets = 30e-12 + 4e-12 * (-1.0) ** np.arange(60)
    figures = lock_figures(offsets, [0.8, 0.9], 0.4, 1.3)
    assert figures.locked == 1
    assert figures.mean == pytest.approx(30e-12)
    assert figures.phase_error == pytest.approx(4e-12)
    assert figures.drift == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("where", [-40, -1])
def test_lock_figures_worst_edge_first_or_last(where):
    offsets = np.full(60, 30e-12)
    offsets[where] += 16e-12
    offsets[0] += 100e-12
    figures = lock_figures(offsets, [0.9], 0.4, 1.3)
    assert figures.locked == 0
    assert figures.phase_error == pytest.approx(16e-12 * 39 / 40)


def test_lock_figures_drift_and_window():
    ramp = 30e-12 + np.linspace(0, 6e-12, 40)
    assert lock_figures(ramp, [0.9], 0.4, 1.3).drift == pytest.approx(3e-12, rel=0.03)
    assert lock_figures(ramp, [0.9], 0.4, 1.3).locked == 0
    assert lock_figures(np.full(40, 30e-12), [0.9, 1.35], 0.4, 1.3).locked == 0


def test_lock_figures_reject_short_record():
    with pytest.raises(ValueError):
        lock_figures(np.zeros(39), [0.9], 0.4, 1.3)
    with pytest.raises(ValueError):
        lock_figures(np.zeros(40), [], 0.4, 1.3)


# settling and agreement

def test_settling_cycle_of_decay():
    offsets = 300e-12 * 0.5 ** np.arange(12)
    assert settling_cycle(offsets, 0.0, 10e-12) == 5
    offsets[8] = -20e-12
    assert settling_cycle(offsets, 0.0, 10e-12) == 9


def test_settling_cycle_rejects_unsettled():
    with pytest.raises(ValueError):
        settling_cycle([300e-12, 200e-12, 100e-12], 0.0, 10e-12)
    with pytest.raises(ValueError):
        settling_cycle([], 0.0, 10e-12)


@pytest.mark.parametrize("where", [0, -1])
def test_agreement_worst_sample_first_or_last(where):
    model      = np.linspace(300e-12, 0, 36)
    transistor = model + 1.5e-12
    transistor[where] = model[where] - 6e-12
    assert agreement(transistor, model, 300e-12) == pytest.approx(2.0)


def test_agreement_uses_common_samples_and_rejects_bad_input():
    assert agreement([0, 3e-12], [0, 0, 90e-12], 300e-12) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        agreement([], [0.0], 300e-12)
    with pytest.raises(ValueError):
        agreement([0.0], [0.0], 0.0)


# power

def test_average_power_of_drawn_current():
    time = np.array([0, 1e-9, 3e-9, 4e-9])
    assert average_power(time, np.full(4, -10e-3), 1.8) == pytest.approx(18e-3)
    assert average_power([0, 1e-9, 4e-9], [0, -20e-3, -20e-3], 1.8) == pytest.approx(31.5e-3)


def test_average_power_rejects_empty_record():
    with pytest.raises(ValueError):
        average_power([], [], 1.8)
    with pytest.raises(ValueError):
        average_power([0.0, 1e-9], [-1e-3, float("nan")], 1.8)


# band figures

def test_band_figures_of_three_bands():
    table   = {0: line_band(4.05, 0.2), 2: line_band(3.90, 0.2), 1: line_band(3.96, 0.2)}
    figures = band_figures(table, VMID)
    assert figures.f_low       == pytest.approx(3.80e9)
    assert figures.f_high      == pytest.approx(4.15e9)
    assert figures.overlap_pct == pytest.approx(55.0)
    assert figures.reach       == pytest.approx(0.1e9)
    assert figures.monotonic   == 1
    assert figures.gain_signs  == {0: 1, 1: 1, 2: 1}


def test_band_figures_worst_overlap_first():
    table = {7: line_band(3.99, 0.2), 3: line_band(4.05, 0.2), 9: line_band(3.90, 0.2)}
    assert band_figures(table, VMID).overlap_pct == pytest.approx(55.0)


def test_band_figures_overlap_of_narrower_band():
    table = {0: line_band(4.05, 0.3), 1: line_band(3.90, 0.1)}
    assert band_figures(table, VMID).overlap_pct == pytest.approx(50.0)
    table = {0: line_band(4.05, 0.2), 1: line_band(3.70, 0.2)}
    assert band_figures(table, VMID).overlap_pct == 0


@pytest.mark.parametrize("narrow", [3.90, 4.05])
def test_band_figures_worst_reach_first_or_last(narrow):
    table = {centre: line_band(centre, 0.1 if centre == narrow else 0.2) for centre in (3.90, 3.97, 4.05)}
    assert band_figures(table, VMID).reach == pytest.approx(50e6)


@pytest.mark.parametrize("shape", [(3.80, 3.85, 3.98, 3.99, 4.00), (3.80, 3.81, 3.82, 3.95, 4.00)])
def test_band_figures_reach_is_sign_free(shape):
    rising  = list(zip((0.4, 0.625, 0.85, 1.075, 1.3), np.array(shape) * 1e9))
    falling = [(v, f) for (v, _), (_, f) in zip(rising, reversed(rising))]
    falling = [(v, f + 0.05e9) for v, f in falling]
    figures = band_figures({0: rising, 1: falling}, VMID)
    assert figures.reach      == pytest.approx(20e6)
    assert figures.gain_signs == {0: 1, 1: -1}
    assert figures.monotonic  == 1


def test_band_figures_flag_non_monotonic_band():
    bumpy   = list(zip((0.4, 0.85, 1.3, 1.5), np.array([3.80, 3.95, 3.90, 4.00]) * 1e9))
    figures = band_figures({0: bumpy, 1: line_band(4.0, 0.2)}, VMID)
    assert figures.monotonic  == 0
    assert figures.gain_signs == {0: 0, 1: 1}


@pytest.mark.parametrize("table, vmid", [
    ({0: line_band(3.9, 0.2)[::4], 1: line_band(4.0, 0.2)}, VMID),
    ({0: line_band(3.9, 0.2), 1: line_band(4.0, 0.2)}, 1.4),
    ({0: line_band(3.9, 0.2) + [(1.5, 0.0)], 1: line_band(4.0, 0.2)}, VMID),
    ({0: [(0.4, "x"), (0.85, 3.9e9), (1.3, 4.0e9)], 1: line_band(4.0, 0.2)}, VMID),
    ({0: line_band(3.9, 0.2)}, VMID),
    ({}, VMID),
])
def test_band_figures_reject_bad_table(table, vmid):
    with pytest.raises(ValueError):
        band_figures(table, vmid)
