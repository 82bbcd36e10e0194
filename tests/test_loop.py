# ==============================================================================
# test_loop.py        preset and measurements of the loop bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop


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
