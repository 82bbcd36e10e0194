# ==============================================================================
# test_loop.py        preset and measurements of the loop bench
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop

VDD    = 1.8
PERIOD = loop.PERIOD
F_TANK = 4.0e9


# oscillator runs

def test_frequency_before_counts_periods_that_end_by_stop():
    edges = np.concatenate([np.arange(20) * 250e-12, 5e-9 + np.arange(1, 10) * 200e-12])
    assert loop.frequency_before(edges, 4.9e-9, 10) == pytest.approx(4.0e9)
    assert loop.frequency_before(edges, 7e-9, 5) == pytest.approx(5.0e9)
    with pytest.raises(ValueError):
        loop.frequency_before(edges, 1e-9, 10)


def test_near_point_keeps_clear_of_points_taken():
    points = {0.75: 0, 0.9: 0, 1.05: 0}
    assert loop.near_point(points, 0.867, -1) == pytest.approx(0.817)
    assert loop.near_point(points, 0.867, 1) == pytest.approx(0.967)
    assert loop.near_point(points, 0.84, 1) == pytest.approx(0.94)
    with pytest.raises(ValueError):
        loop.near_point({v: 0 for v in np.arange(0.6, 1.2, 0.01)}, 0.9, 1)


def test_settle_core_takes_five_points_and_the_delay():
    curve = {0.75: 3.94e9, 0.82: 3.97e9, 0.9: 4.01e9, 0.97: 4.05e9, 1.05: 4.09e9}
    text = loop.settle_core(loop.SETTLE_BLOCKS, curve, 0.7e-12, 804e-12)
    assert "v4=1.05 f4=4090000000.0 delay=8.04e-10" in text
    assert "ducq4_pfd" in text and "ducq4_lf" in text
    with pytest.raises(ValueError):
        loop.settle_core(loop.SETTLE_BLOCKS, dict(list(curve.items())[:4]), 0.7e-12, 804e-12)


# probed core

def test_probed_core_puts_an_ammeter_after_the_pump():
    original = loop.CORE_DECK.read_text()
    probed = loop.probed_core(original)
    assert ".subckt ducq4_core_probed " in probed
    assert ".ends ducq4_core_probed" in probed
    assert "vpump pumpout cpout 0" in probed
    pump = [line for line in probed.splitlines() if line.startswith("xcp ")]
    assert pump == ["xcp vdd vss up upb dn dnb pumpout icp ducq4_cp"]
    kept = [line for line in original.splitlines()
            if not line.startswith(("xcp", ".subckt", ".ends"))]
    assert all(line in probed.splitlines() for line in kept)


@pytest.mark.parametrize("edit", ["drop", "twice", "rename"])
def test_probed_core_rejects_other_decks(edit):
    original = loop.CORE_DECK.read_text()
    lines = original.splitlines()
    pump = next(line for line in lines if line.startswith("xcp "))
    if edit == "drop":
        text = original.replace(pump, "")
    elif edit == "twice":
        text = original.replace(pump, pump + "\n" + pump)
    else:
        text = original.replace(".subckt ducq4_core ", ".subckt ducq4_other ")
    with pytest.raises(ValueError):
        loop.probed_core(text)


# short runs on a synthetic record

def square(time, rises, width=PERIOD / 2, edge=20e-12):
    """A 0 to VDD clock whose rising edges cross VDD/2 at rises."""
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0), (rise + edge / 2, VDD),
                   (rise + width - edge / 2, VDD), (rise + width + edge / 2, 0)]
    knots, levels = zip(*points)
    return np.interp(time, knots, levels, left=0, right=0)


def synthetic_run(offsets, charges, levels, enable, stop=100e-9):
    """A short run: reference edges every period from 7 ns, fb at offsets from
    the edges after enable and at the first offset before, a pump pulse of
    each charge at each edge after enable, vctrl at each level over the cycle
    centred on each edge, and 10 mA drawn."""
    time = np.arange(0, stop, 2e-12)
    ref = 7e-9 + np.arange(12) * PERIOD
    after = ref[ref > enable]
    fb = np.concatenate([ref[ref <= enable] + offsets[0], after[:len(offsets)] + offsets])
    pump = np.zeros_like(time)
    for edge, charge in zip(after, charges):
        pump[(time >= edge) & (time < edge + 100e-12)] = charge / 100e-12
    vctrl = np.full_like(time, levels[0])
    for k, level in enumerate(levels):
        vctrl[time >= ref[ref <= enable][-1] + (k - 0.5) * PERIOD] = level
    return {"time": time, "ref": square(time, ref), "fb": square(time, fb),
            "tank": np.sin(2 * np.pi * F_TANK * time), "pump": pump, "vctrl": vctrl,
            "supply": np.full_like(time, -10e-3)}


def late_run():
    offsets = 100e-12 - 8e-12 * np.arange(10)
    charges = 29e-15 - 2e-15 * np.arange(10)
    levels = 0.9 + 1e-3 * np.array([0, 2, 4, 5, 6, 7, 7.5, 8, 8.5, 9, 9.5])
    return offsets, charges, levels


def test_short_record_of_known_run():
    offsets, charges, levels = late_run()
    data = synthetic_run(offsets, charges, levels, enable=12e-9)
    run = loop.short_record(SimpleNamespace(vdd=VDD), data, 12e-9)
    assert run.offsets == pytest.approx(offsets, abs=0.05e-12)
    assert run.times[0] == pytest.approx(7e-9 + PERIOD, abs=1e-13)
    assert list(run.counts) == [32] * 10
    assert run.charges == pytest.approx(np.concatenate([[0], charges]), abs=0.6e-15)
    assert run.means == pytest.approx(levels, abs=1e-6)
    assert run.correction.correct == 1
    assert run.correction.charge == pytest.approx(sum(charges[1:5]), abs=2e-15)
    assert run.correction.move == pytest.approx(7e-3, abs=1e-6)
    assert run.power == pytest.approx(18e-3)


def test_short_record_of_early_run_and_wrong_sign():
    offsets, charges, levels = late_run()
    early = synthetic_run(-offsets, -charges, 1.8 - levels, enable=12e-9)
    assert loop.short_record(SimpleNamespace(vdd=VDD), early, 12e-9).correction.correct == 1
    wrong = synthetic_run(-offsets, charges, levels, enable=12e-9)
    assert loop.short_record(SimpleNamespace(vdd=VDD), wrong, 12e-9).correction.correct == 0


def test_short_record_rejects_run_cut_short():
    offsets, charges, levels = late_run()
    data = synthetic_run(offsets, charges, levels, enable=12e-9, stop=80e-9)
    with pytest.raises(ValueError):
        loop.short_record(SimpleNamespace(vdd=VDD), data, 12e-9)
    data = synthetic_run(offsets, charges, levels, enable=12e-9)
    with pytest.raises(ValueError):
        loop.short_record(SimpleNamespace(vdd=VDD), data, 5e-9)


def test_open_figures_of_a_slow_oscillator():
    time = np.arange(0, 100e-9, 2e-12)
    fb = 7e-9 + np.arange(12) * (PERIOD + 1e-12)
    vctrl = 0.9 - 1e-3 * (time > fb[3])
    data = {"time": time, "fb": square(time, fb), "vctrl": vctrl}
    drift, frequency, move = loop.open_figures(SimpleNamespace(vdd=VDD), data, fb[1])
    assert drift == pytest.approx(9e-12, abs=0.05e-12)
    assert frequency == pytest.approx(32 / (PERIOD + 1e-12))
    assert move == pytest.approx(-1e-3, abs=1e-6)
    with pytest.raises(ValueError):
        loop.open_figures(SimpleNamespace(vdd=VDD), data, fb[5])
    with pytest.raises(ValueError):
        loop.open_figures(SimpleNamespace(vdd=VDD), data, fb[0])


# model against the short runs

def test_model_curve_moves_to_the_open_frequency():
    points, shift = loop.model_curve({0.8: 3.95e9, 0.9: 4.0e9, 1.0: 4.05e9}, 0.85, 3.97e9)
    assert shift == pytest.approx(-5e6)
    volts, freqs = zip(*points)
    assert volts == (0.8, 0.9, 1.0)
    assert freqs == pytest.approx([3.945e9, 3.995e9, 4.045e9])


def test_model_offsets_read_theta_in_seconds():
    record = {"time": np.array([0, 10e-9, 100e-9]), "theta": np.array([0.0125, 0.0125, 0.0])}
    assert loop.model_offsets(record, [5e-9, 55e-9]) == pytest.approx([100e-12, 50e-12])
    with pytest.raises(ValueError):
        loop.model_offsets(record, [5e-9, 120e-9])


def test_step_agreement_in_percent_of_the_step():
    offsets = 100e-12 * 0.8 ** np.arange(10)
    predicted = offsets.copy()
    predicted[6] += 7e-12
    assert loop.step_agreement(-offsets, -predicted) == pytest.approx(7.0)
    with pytest.raises(ValueError):
        loop.step_agreement(offsets[:9], predicted[:9])
    with pytest.raises(ValueError):
        loop.step_agreement(offsets, predicted[:9])


@pytest.mark.parametrize("order", [(4.0, 12.5), (12.5, 4.0)])
def test_worst_agreement_either_order(order):
    assert loop.worst_agreement(order) == 12.5
    with pytest.raises(ValueError):
        loop.worst_agreement([])
    with pytest.raises(ValueError):
        loop.worst_agreement([4.0, "x"])


@pytest.mark.parametrize("first", [[32, 32, 31], [32, 33, 32]])
def test_ratio_range_over_both_runs(first):
    second = [33, 32] if 31 in first else [31, 32]
    runs = [SimpleNamespace(counts=np.array(first)), SimpleNamespace(counts=np.array(second))]
    assert loop.ratio_range(runs) == (31, 33)
    assert loop.ratio_range(runs[::-1]) == (31, 33)
    with pytest.raises(ValueError):
        loop.ratio_range([SimpleNamespace(counts=np.array([], dtype=int))])
