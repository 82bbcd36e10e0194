# ==============================================================================
# test_pfdcp.py        known-answer tests of the detector and pump bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pfdcp
from pfdcp import (detrend, fourier_amplitude, gain, next_offset,
                   secant_slope, spur_dbc)

F_REF  = 125e6
PERIOD = 1 / F_REF
CLOCK  = 0.5e-9


def record(parts, cycles=16, steps=400, ramp=0.0):
    """Sum of (amplitude, frequency, phase) sines on 0.9 V with a ramp in V/s."""
    time = np.arange(cycles * steps + 1) * PERIOD / steps
    value = 0.9 + ramp * time
    for amplitude, frequency, phase in parts:
        value = value + amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return time, value


# Fourier amplitude

def test_amplitude_of_a_known_sine():
    time, value = record([(1e-3, F_REF, 0.3)])
    assert fourier_amplitude(time, value, F_REF, 0.0, 16) == pytest.approx(1e-3, rel=1e-3)


def test_half_reference_component_is_kept_apart_from_the_reference():
    time, value = record([(1e-3, F_REF, 0.0), (2e-5, F_REF / 2, 1.0)])
    assert fourier_amplitude(time, value, F_REF / 2, 0.0, 8) == pytest.approx(2e-5, rel=1e-2)
    assert fourier_amplitude(time, value, F_REF, 0.0, 16) == pytest.approx(1e-3, rel=1e-3)


def test_alternating_cycles_give_the_half_reference_component():
    # A step of +d on even cycles and -d on odd ones is a square wave at f/2,
    # whose fundamental is 4d/pi, whichever cycle comes first.
    time = np.arange(16 * 400 + 1) * PERIOD / 400
    for sign in (1, -1):
        square = 0.9 + sign * 1e-4 * np.where(np.floor(time / PERIOD) % 2 == 0, 1, -1)
        amplitude = fourier_amplitude(time, square, F_REF / 2, 0.0, 8)
        assert amplitude == pytest.approx(4e-4 / np.pi, rel=1e-2)
        assert fourier_amplitude(time, square, F_REF, 0.0, 16) < 1e-6


def test_drift_is_taken_out_and_periodic_parts_kept():
    time, value = record([(1e-4, F_REF, 0.0), (3e-5, F_REF / 2, 0.5)], ramp=1e4)
    assert fourier_amplitude(time, value, F_REF, 0.0, 16) < 0.8e-4
    flat = detrend(time, value, F_REF / 2, 0.0, 8)
    assert fourier_amplitude(time, flat, F_REF, 0.0, 16) == pytest.approx(1e-4, rel=1e-3)
    assert fourier_amplitude(time, flat, F_REF / 2, 0.0, 8) == pytest.approx(3e-5, rel=1e-3)


def test_detrend_needs_two_periods_inside_the_record():
    time, value = record([(1e-4, F_REF, 0.0)], cycles=4)
    with pytest.raises(ValueError):
        detrend(time, value, F_REF / 2, 0.0, 1)
    with pytest.raises(ValueError):
        detrend(time, value, F_REF / 2, 0.0, 4)


def test_window_outside_the_record_fails():
    time, value = record([(1e-3, F_REF, 0.0)], cycles=8)
    with pytest.raises(ValueError):
        fourier_amplitude(time, value, F_REF, 0.0, 16)


def test_garbled_record_fails():
    time, value = record([(1e-3, F_REF, 0.0)])
    value[10] = np.nan
    with pytest.raises(ValueError):
        fourier_amplitude(time, value, F_REF, 0.0, 16)
    with pytest.raises(ValueError):
        fourier_amplitude(time, value[:-5], F_REF, 0.0, 16)


# spur formula

def test_spur_of_a_known_ripple():
    # 1 mV at 125 MHz with 500 MHz/V: beta = 4e-3, sideband beta/2 = -54.0 dBc
    assert spur_dbc(500e6, 1e-3, F_REF) == pytest.approx(20 * np.log10(2e-3), abs=1e-6)
    assert spur_dbc(500e6, 1e-3, F_REF) == pytest.approx(-53.98, abs=0.01)


def test_half_reference_spur_is_6_db_above_the_same_ripple_at_the_reference():
    assert spur_dbc(500e6, 1e-5, F_REF / 2) - spur_dbc(500e6, 1e-5, F_REF) == \
        pytest.approx(6.02, abs=0.01)


def test_spur_takes_the_gain_magnitude():
    assert spur_dbc(-500e6, 1e-3, F_REF) == spur_dbc(500e6, 1e-3, F_REF)


def test_spur_rejects_zero_and_garbage():
    for args in ((0, 1e-3, F_REF), (500e6, 0, F_REF), (500e6, 1e-3, 0), ("x", 1e-3, F_REF)):
        with pytest.raises(ValueError):
            spur_dbc(*args)


# oscillator gain

def test_gain_from_two_points():
    assert gain(3.99e9, 4.01e9, 0.025) == pytest.approx(400e6)
    assert gain(4.01e9, 3.99e9, 0.025) == pytest.approx(-400e6)


def test_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        gain(3.99e9, 4.01e9, 0)
    with pytest.raises(ValueError):
        gain(float("nan"), 4.01e9, 0.025)


# zero of the net charge

def test_secant_finds_the_zero_of_a_line():
    line = lambda offset: 3e-15 + 294e-6 * offset
    points = [(0.0, line(0.0)), (-20e-12, line(-20e-12))]
    assert next_offset(points, 3e-9) == pytest.approx(-3e-15 / 294e-6, rel=1e-9)


def test_secant_uses_the_last_two_points_in_either_order():
    line = lambda offset: -2e-15 + 300e-6 * offset
    for points in ([(20e-12, line(20e-12)), (0.0, line(0.0))],
                   [(0.0, line(0.0)), (20e-12, line(20e-12))]):
        assert next_offset([(1.0, 1.0)] + points, 3e-9) == pytest.approx(2e-15 / 300e-6)


def test_secant_rejects_a_reversed_slope_and_a_far_zero():
    with pytest.raises(ValueError):
        next_offset([(0.0, 1e-15), (20e-12, -1e-15)], 3e-9)
    with pytest.raises(ValueError):
        next_offset([(0.0, 1e-12), (20e-12, 1.001e-12)], 3e-9)
    with pytest.raises(ValueError):
        next_offset([(0.0, 1e-15)], 3e-9)
    with pytest.raises(ValueError):
        next_offset([(0.0, 1e-15), (0.0, 2e-15)], 3e-9)


def test_given_slope_steps_from_the_last_point():
    assert next_offset([(10e-12, 3e-15)], 3e-9, slope=300e-6) == pytest.approx(0.0, abs=1e-18)
    assert next_offset([(0.0, -3e-15)], 3e-9, slope=300e-6) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        next_offset([(0.0, -3e-15)], 3e-9, slope=-300e-6)


def test_secant_slope_of_a_line():
    points = [(0.0, 1e-15), (20e-12, 1e-15 + 300e-6 * 20e-12)]
    assert secant_slope(points) == pytest.approx(300e-6)
    assert secant_slope(points[::-1]) == pytest.approx(300e-6)


# lock search

class FakeRuns:
    """Net charge of a line in the offset at the detector's inputs, which is an
    unknown divider phase less the reference's start and the buffer's delay.
    Spur runs read shift higher than short ones."""

    def __init__(self, zero, slope=290e-6, shift=0.0, phase=12.7e-9, delay=0.4e-9):
        self.zero, self.slope, self.shift, self.phase, self.delay = zero, slope, shift, phase, delay
        self.runs = []

    def window(self, corner, load):
        return pfdcp.reference_window([pfdcp.PHASE_REF + self.delay],
                                      [self.phase - PERIOD, self.phase], pfdcp.PHASE_REF)

    def __call__(self, corner, start, load, cycles, name, settle):
        assert start >= self.phase - self.delay - PERIOD / 2
        offset = (self.phase - self.delay - start + PERIOD / 2) % PERIOD - PERIOD / 2
        self.runs.append((offset, cycles, settle))
        charge = self.slope * (offset - self.zero)
        if cycles == pfdcp.SPUR_CYCLES:
            charge += self.shift
        return charge, offset, Path(name)


def fake(monkeypatch, runs):
    monkeypatch.setattr(pfdcp, "charge_run", runs)
    monkeypatch.setattr(pfdcp, "phase", runs.window)
    return runs


@pytest.mark.parametrize("zero", [-1.3e-12, 0.3e-12, 6e-12, 490e-12, -35e-12])
@pytest.mark.parametrize("phase", [12.7e-9, 10.1e-9, 17.3e-9])
def test_lock_finds_the_zero_and_ends_on_a_spur_run(monkeypatch, zero, phase):
    runs = fake(monkeypatch, FakeRuns(zero, phase=phase))
    estimate, start, folder = pfdcp.lock(None, 1e-12)
    assert estimate == pytest.approx(zero, abs=1e-15)
    assert abs(runs.runs[-1][0] - zero) < pfdcp.TOLERANCE
    assert runs.runs[-1][1:] == (pfdcp.SPUR_CYCLES, pfdcp.SETTLE)
    assert all(run[1:] == (pfdcp.COUNT, pfdcp.SHORT_SETTLE) for run in runs.runs[:-1])


@pytest.mark.parametrize("slope", [290e-6, 480e-6])
def test_lock_near_the_zero_takes_two_short_runs_and_one_spur_run(monkeypatch, slope):
    runs = fake(monkeypatch, FakeRuns(-4.8e-12, slope=slope))
    pfdcp.lock(None, 1e-12)
    assert [run[1] for run in runs.runs] == [pfdcp.COUNT, pfdcp.COUNT, pfdcp.SPUR_CYCLES]


def test_lock_far_from_the_zero_takes_the_guessed_slope_first(monkeypatch):
    runs = fake(monkeypatch, FakeRuns(450e-12, slope=350e-6))
    pfdcp.lock(None, 1e-12)
    assert runs.runs[1][0] == pytest.approx(450e-12 * 350e-6 / pfdcp.SLOPE_GUESS, rel=1e-9)
    assert [run[1] for run in runs.runs] == [pfdcp.COUNT] * 3 + [pfdcp.SPUR_CYCLES]


def test_lock_follows_the_spur_runs_where_short_runs_disagree(monkeypatch):
    runs = fake(monkeypatch, FakeRuns(450e-12, shift=-1e-15))
    estimate, _, _ = pfdcp.lock(None, 1e-12)
    assert estimate == pytest.approx(450e-12 + 1e-15 / 290e-6, abs=1e-15)
    assert [run[1] for run in runs.runs[-2:]] == [pfdcp.SPUR_CYCLES] * 2


def test_lock_fails_where_the_divider_phase_moves(monkeypatch):
    runs = FakeRuns(-4.8e-12)
    moved = lambda corner, start, load, cycles, name, settle: \
        runs(corner, start + (CLOCK if name == "charge1" else 0.0), load, cycles, name, settle)
    monkeypatch.setattr(pfdcp, "charge_run", moved)
    monkeypatch.setattr(pfdcp, "phase", runs.window)
    with pytest.raises(ValueError):
        pfdcp.lock(None, 1e-12)


def test_lock_fails_where_no_zero_is_in_reach(monkeypatch):
    fake(monkeypatch, FakeRuns(5e-9))
    with pytest.raises(ValueError):
        pfdcp.lock(None, 1e-12)


def test_first_step_keeps_its_least_length_and_direction():
    limit = 3e-9
    assert pfdcp.first_step((0.0, -4e-12 * pfdcp.SLOPE_GUESS), limit) == pytest.approx(pfdcp.LEAST_STEP)
    assert pfdcp.first_step((0.0, 1e-12 * pfdcp.SLOPE_GUESS), limit) == pytest.approx(-pfdcp.LEAST_STEP)
    assert pfdcp.first_step((2e-12, 100e-12 * pfdcp.SLOPE_GUESS), limit) == pytest.approx(-98e-12)
    with pytest.raises(ValueError):
        pfdcp.first_step((0.0, 5e-9 * pfdcp.SLOPE_GUESS), limit)


def test_wrapped_start_stays_in_its_period_and_keeps_the_phase():
    earliest = 6.4e-9
    for start in (-3e-9, 0.0, 6.4e-9, 13.5e-9, 21.6e-9, 40e-9):
        wrapped = pfdcp.wrapped(start, earliest)
        assert earliest <= wrapped < earliest + PERIOD
        assert (wrapped - start) / PERIOD == pytest.approx(round((wrapped - start) / PERIOD))


# reference window from the run held in reset

def test_reference_window_aligns_on_the_second_fb_edge():
    # buffer delay 0.37 ns, fb edges at 2.83 and 10.85 ns
    aligned, earliest = pfdcp.reference_window([1.87e-9, 9.87e-9], [2.83e-9, 10.85e-9, 18.85e-9],
                                               1.5e-9)
    assert aligned == pytest.approx(10.48e-9)
    assert earliest == pytest.approx(10.48e-9 - PERIOD / 2)


def test_reference_window_fails_without_a_second_fb_edge_or_a_delay():
    with pytest.raises(ValueError):
        pfdcp.reference_window([1.87e-9], [9.85e-9], 1.5e-9)
    with pytest.raises(ValueError):
        pfdcp.reference_window([1.4e-9], [2.83e-9, 10.85e-9], 1.5e-9)
    with pytest.raises(ValueError):
        pfdcp.reference_window([], [2.83e-9, 10.85e-9], 1.5e-9)
    with pytest.raises(ValueError):
        pfdcp.reference_window([1.87e-9], [2.83e-9, float("nan")], 1.5e-9)


def test_reference_window_fails_where_the_detector_has_no_time_in_reset():
    with pytest.raises(ValueError):
        pfdcp.reference_window([1.87e-9], [0.2e-9, 8.2e-9], 1.5e-9)
