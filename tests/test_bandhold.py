# ==============================================================================
# test_bandhold.py        band hold margin and search residual
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bandhold

GHZ = 1e9
MHZ = 1e6


# margin

def test_margin_known_answer():
    # Targets 3.96 to 4.04 GHz inside a range of 3.95 to 4.10 GHz: the low
    # target sits 10 MHz from the lower edge.
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.95 * GHZ, 4.10 * GHZ)])
    assert margin == pytest.approx(10 * MHZ)
    assert target == pytest.approx(3.96 * GHZ)


def test_margin_takes_the_worse_side_either_way():
    low, _ = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.95 * GHZ, 4.20 * GHZ)])
    high, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.80 * GHZ, 4.05 * GHZ)])
    assert low == pytest.approx(10 * MHZ)
    assert high == pytest.approx(10 * MHZ)
    assert target == pytest.approx(4.04 * GHZ)


def test_margin_is_negative_outside_the_usable_range():
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.99 * GHZ, 4.20 * GHZ)])
    assert margin == pytest.approx(-30 * MHZ)
    assert target == pytest.approx(3.96 * GHZ)


def test_margin_clips_targets_to_the_reference_range():
    # A band at 3.88 GHz is chosen only for 3.90 to 3.92 GHz.
    margin, target = bandhold.hold_margin(3.88 * GHZ, 40 * MHZ, [(3.80 * GHZ, 3.95 * GHZ)])
    assert margin == pytest.approx(30 * MHZ)
    assert target == pytest.approx(3.92 * GHZ)


def test_margin_finds_the_gap_between_two_ranges():
    ranges = [(3.90 * GHZ, 3.99 * GHZ), (4.01 * GHZ, 4.10 * GHZ)]
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, ranges)
    assert margin == pytest.approx(-10 * MHZ)
    assert target == pytest.approx(4.00 * GHZ)


@pytest.mark.parametrize("calibrated, residual, usable", [
    (None, 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    ("fast", 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, float("nan"), [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, -1 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, 40 * MHZ, []),
    (4.0 * GHZ, 40 * MHZ, [(4.1 * GHZ, 3.9 * GHZ)]),
    (4.0 * GHZ, 40 * MHZ, [(3.9 * GHZ,)]),
    (4.0 * GHZ, 40 * MHZ, None),
    (4.3 * GHZ, 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
])
def test_margin_rejects_bad_input(calibrated, residual, usable):
    with pytest.raises(ValueError):
        bandhold.hold_margin(calibrated, residual, usable)


# residual

def test_residual_known_answer():
    # The 66 MHz step spans 4.10 GHz and the others are 55 to 60 MHz.
    table = {4: 4.146 * GHZ, 5: 4.080 * GHZ, 6: 4.020 * GHZ, 7: 3.960 * GHZ, 8: 3.905 * GHZ,
             9: 3.850 * GHZ}
    residual = bandhold.search_residual(table, count=16 * MHZ)
    assert residual == pytest.approx(33 * MHZ + 16 * MHZ)


def test_residual_ignores_steps_outside_the_target_range():
    table = {3: 4.30 * GHZ, 4: 4.12 * GHZ, 5: 4.06 * GHZ, 6: 3.99 * GHZ, 7: 3.89 * GHZ,
             8: 3.70 * GHZ}
    assert bandhold.search_residual(table, count=0) == pytest.approx(50 * MHZ)
    table[4], table[5] = 4.15 * GHZ, 4.05 * GHZ
    assert bandhold.search_residual(table, count=0) == pytest.approx(50 * MHZ)


@pytest.mark.parametrize("table", [
    {},
    {8: 4.0 * GHZ},
    {6: 4.2 * GHZ, 8: 3.8 * GHZ},
    {6: 4.2 * GHZ, 7: 4.3 * GHZ, 8: 3.8 * GHZ},
    {6: 4.05 * GHZ, 7: 3.8 * GHZ},
    {6: 4.2 * GHZ, 7: "low"},
    [4.2 * GHZ, 3.8 * GHZ],
])
def test_residual_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        bandhold.search_residual(table)


# tuning curve

def test_curve_gain_and_usable_range():
    # f = 4 GHz + 0.5 GHz/V * (v - 0.9) - 0.4 GHz/V^2 * (v - 0.9)^2, gain
    # 0.5 - 0.8 (v - 0.9) GHz/V, which falls to 0.3 GHz/V at 1.15 V.
    volts = [0.4, 0.625, 0.9, 1.075, 1.3]
    points = {v: 4e9 + 0.5e9 * (v - 0.9) - 0.4e9 * (v - 0.9) ** 2 for v in volts}
    curve = bandhold.Curve(points)
    assert curve.gain(0.9) == pytest.approx(0.5e9, rel=1e-3)
    assert curve.gain(1.2) == pytest.approx(0.26e9, rel=1e-2)
    ranges = curve.usable(0.3e9, 5e9)
    assert len(ranges) == 1
    assert ranges[0][0] == pytest.approx(0.4, abs=1e-3)
    assert ranges[0][1] == pytest.approx(1.15, abs=2e-3)
    assert curve.control(4.0e9) == pytest.approx(0.9, abs=1e-3)


def test_curve_rejects_falling_or_short_sweeps():
    with pytest.raises(ValueError):
        bandhold.Curve({0.4: 4.1e9, 0.6: 4.0e9, 0.9: 3.9e9, 1.1: 3.8e9, 1.3: 3.7e9})
    with pytest.raises(ValueError):
        bandhold.Curve({0.4: 3.9e9, 0.9: 4.0e9, 1.3: 4.1e9})


def test_bands_in_range_widens_by_the_residual():
    freqs = {6: 4.16e9, 7: 4.14e9, 8: 4.0e9, 9: 3.86e9, 10: 3.84e9}
    assert bandhold.bands_in_range(freqs, 50e6) == [7, 8, 9]
