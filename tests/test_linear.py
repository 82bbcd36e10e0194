# ==============================================================================
# test_linear.py        loop bandwidth and phase margin
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import linear

FREQS = np.logspace(4, 9, 2001)


def second_order(r1, c1, c2=None):
    s = 2j * np.pi * FREQS
    z = r1 + 1 / (s * c1)
    return z if c2 is None else 1 / (1 / z + s * c2)


def test_type_two_loop_against_hand_figures():
    # R1 and C1 alone with no delay: |L| = Icp Kvco |R1 + 1/sC1| / (2 pi f N)
    # is 1 at fc^2 = a^2 (1 + sqrt(1 + 4 b^2 / a^4)) / 2, with a = Icp Kvco R1
    # / (2 pi N) and b = Icp Kvco / (4 pi^2 N C1), and the margin is atan(fc/fz).
    r1, c1, icp, kvco, n = 5.4e3, 40e-12, 220e-6, 470e6, 32
    figures = linear.crossover(FREQS, second_order(r1, c1), icp, kvco, n, 1e15)
    a = icp * kvco * r1 / (2 * np.pi * n)
    b = icp * kvco / (4 * np.pi ** 2 * n * c1)
    fc = a * np.sqrt((1 + np.sqrt(1 + 4 * b ** 2 / a ** 4)) / 2)
    zero = 1 / (2 * np.pi * r1 * c1)
    assert figures.bandwidth == pytest.approx(fc, rel=0.005)
    assert figures.phase_margin == pytest.approx(np.degrees(np.arctan(fc / zero)), abs=0.2)


def test_built_filter_figures():
    # 5.4 kOhm, 40 pF and 0.15 pF with 220 uA and 470 MHz/V at 125 MHz: the
    # zero at 0.74 MHz gives 75.5 degrees at 2.86 MHz, the C2 pole at 197 MHz
    # takes 0.8 and the half-period delay 4.1, so about 70.6 degrees.
    figures = linear.crossover(FREQS, second_order(5.4e3, 40e-12, 0.15e-12), 220e-6, 470e6, 32, 125e6)
    assert figures.bandwidth == pytest.approx(2.86e6, rel=0.01)
    assert figures.phase_margin == pytest.approx(70.6, abs=0.3)


def third_order(r1, c1, c2, r3, c3):
    """Input impedance at cpout and transimpedance to vctrl of R1 C1, C2 and R3 C3."""
    s = 2j * np.pi * FREQS
    shunt = r3 + 1 / (s * c3)
    z_in = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / shunt)
    return z_in, z_in / (1 + s * r3 * c3)


def test_third_order_margin_against_closed_form():
    # Z(s) = (1 + s T1) / (s (A0 + A1 s + A2 s^2)) with T1 = R1 C1,
    # A0 = C1 + C2 + C3, A1 = C2 C3 R3 + C1 (C2 + C3) R1 + C1 C3 R3 and
    # A2 = C1 C2 C3 R1 R3. |L| = 1 is a polynomial in w^2, and the margin is
    # atan(w T1) - angle(A0 - A2 w^2 + j A1 w) - w T / 2, with the fast
    # corner's filter, 1.5 pF of oscillator in C3 and 3.7 MHz of crossover.
    r1, c1, c2, r3, c3 = 4.6e3, 30e-12, 0.13e-12, 1.55e3, 1.68e-12
    icp, kvco, n, reference = 376e-6, 448e6, 32, 121.875e6
    t1 = r1 * c1
    a0 = c1 + c2 + c3
    a1 = c2 * c3 * r3 + c1 * (c2 + c3) * r1 + c1 * c3 * r3
    a2 = c1 * c2 * c3 * r1 * r3
    k = icp * kvco / n
    # k^2 (1 + x T1^2) = x^2 ((A0 - A2 x)^2 + A1^2 x), x = w^2
    poly = np.polysub(np.polymul([1, 0, 0], np.polyadd(np.polymul([-a2, a0], [-a2, a0]), [a1 ** 2, 0])),
                      [k ** 2 * t1 ** 2, k ** 2])
    roots = [x.real for x in np.roots(poly) if abs(x.imag) < 1e-9 * abs(x) and x.real > 0]
    w = np.sqrt(min(roots))
    margin = np.degrees(np.arctan(w * t1) - np.angle(a0 - a2 * w ** 2 + 1j * a1 * w)
                        - w / (2 * reference))

    z_in, z_vctrl = third_order(r1, c1, c2, r3, c3)
    figures = linear.crossover(FREQS, z_vctrl, icp, kvco, n, reference)
    assert figures.bandwidth == pytest.approx(w / (2 * np.pi), rel=0.005)
    assert figures.phase_margin == pytest.approx(margin, abs=0.2)

    # The impedance at cpout leaves out the R3 C3 pole and reads high.
    at_cpout = linear.crossover(FREQS, z_in, icp, kvco, n, reference)
    assert at_cpout.phase_margin - margin > 2


def test_gain_doubles_bandwidth_roughly():
    z = second_order(5.4e3, 40e-12, 0.15e-12)
    low  = linear.crossover(FREQS, z, 220e-6, 300e6, 32, 125e6)
    high = linear.crossover(FREQS, z, 220e-6, 600e6, 32, 125e6)
    assert 1.7 < high.bandwidth / low.bandwidth < 2.1


def test_delay_lowers_margin():
    z = second_order(5.4e3, 40e-12, 0.15e-12)
    slow_ref = linear.crossover(FREQS, z, 220e-6, 470e6, 32, 60e6)
    fast_ref = linear.crossover(FREQS, z, 220e-6, 470e6, 32, 250e6)
    assert slow_ref.phase_margin < fast_ref.phase_margin - 2


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        linear.crossover(FREQS, second_order(5.4e3, 40e-12), 1e-12, 1.0, 32, 125e6)


def test_garbled_inputs_fail():
    z = second_order(5.4e3, 40e-12)
    with pytest.raises(ValueError):
        linear.crossover(FREQS[::-1], z, 220e-6, 470e6, 32, 125e6)
    with pytest.raises(ValueError):
        linear.crossover(FREQS, z[:-1], 220e-6, 470e6, 32, 125e6)
    with pytest.raises(ValueError):
        linear.crossover(FREQS, z, -220e-6, 470e6, 32, 125e6)
    with pytest.raises(ValueError):
        linear.crossover(FREQS, z * np.nan, 220e-6, 470e6, 32, 125e6)
