# ==============================================================================
# test_bands.py        band choice of the power-up search
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bands


def falling(step=60e6, top=4.45e9):
    """Band 0 highest, each code a step lower."""
    return lambda band: top - step * band


def test_search_picks_nearest_band():
    frequency = falling()
    band = bands.search(frequency)
    assert band == 7
    assert abs(frequency(band) - 4.0e9) <= 30e6


def test_search_prefers_rejected_code_when_nearer():
    # Code 7 is the last kept trial and 8 the last rejected one; the nearer
    # to 4.0 GHz wins (4.01 against 3.95 GHz, then 4.05 against 3.99 GHz).
    assert bands.search(falling(top=4.43e9)) == 7
    assert bands.search(falling(top=4.47e9)) == 8


def test_search_counts_band_zero_when_every_bit_is_rejected():
    # Slow oscillator: 0000 gives 4.08 GHz, 0001 gives 4.02 GHz against 4.10.
    counted = []

    def frequency(band):
        counted.append(band)
        return 4.08e9 - 60e6 * band

    assert bands.search(frequency, 4.10e9) == 0
    assert counted[:4] == [8, 4, 2, 1]
    assert 0 in counted


def test_band_nearest_the_target():
    # 4.30 GHz falling 60 MHz a band puts band 5 at 4.00 GHz
    assert bands.search(falling(top=4.30e9)) == 5
    assert bands.search(falling(top=4.33e9)) in (5, 6)
    assert bands.search(falling(top=4.32e9)) == 5
    assert bands.search(falling(top=4.34e9)) == 6


def test_band_choice_takes_the_nearer_of_either_order():
    # final code above the target, rejected one below, and the reverse
    low_side = {8: 3.95e9, 4: 4.20e9, 6: 4.08e9, 7: 4.03e9, 0: 4.5e9}
    high_side = {8: 3.95e9, 4: 4.20e9, 6: 4.08e9, 7: 3.99e9, 0: 4.5e9}
    assert bands.search(low_side.__getitem__) == 7
    assert bands.search(high_side.__getitem__) == 7
    far_below = {8: 3.95e9, 4: 4.20e9, 6: 4.08e9, 7: 3.90e9, 0: 4.5e9}
    assert bands.search(far_below.__getitem__) == 6
