# ==============================================================================
# test_loop.py        band choice and preset of the loop bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop


def bands(step=60e6, top=4.45e9):
    """Band 0 highest, each code a step lower."""
    return lambda band: top - step * band


def test_search_picks_nearest_band():
    frequency = bands()
    band = loop.search(frequency)
    assert band == 7
    assert abs(frequency(band) - 4.0e9) <= 30e6


def test_search_prefers_rejected_code_when_nearer():
    # Code 7 is the last kept trial and 8 the last rejected one; the nearer
    # to 4.0 GHz wins (4.01 against 3.95 GHz, then 4.05 against 3.99 GHz).
    assert loop.search(bands(top=4.43e9)) == 7
    assert loop.search(bands(top=4.47e9)) == 8


def test_search_counts_band_zero_when_every_bit_is_rejected():
    # Slow oscillator: 0000 gives 4.08 GHz, 0001 gives 4.02 GHz against 4.10.
    counted = []

    def frequency(band):
        counted.append(band)
        return 4.08e9 - 60e6 * band

    saved, loop.TARGET = loop.TARGET, 4.10e9
    try:
        assert loop.search(frequency) == 0
    finally:
        loop.TARGET = saved
    assert 0 in counted


def test_control_for_target_interpolates():
    curve = {0.8: 3.95e9, 0.9: 4.00e9, 1.0: 4.10e9}
    assert loop.control_for_target(curve) == pytest.approx(0.9)
    curve = {0.8: 3.90e9, 1.0: 4.10e9}
    assert loop.control_for_target(curve) == pytest.approx(0.9)


def test_control_for_target_rejects_falling_curve_and_miss():
    with pytest.raises(ValueError):
        loop.control_for_target({0.8: 4.10e9, 1.0: 3.90e9})
    with pytest.raises(ValueError):
        loop.control_for_target({0.8: 4.05e9, 1.0: 4.20e9})
    with pytest.raises(ValueError):
        loop.control_for_target({0.8: 4.05e9})
