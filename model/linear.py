# ==============================================================================
# linear.py        linear loop gain, bandwidth and phase margin
# ==============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopFigures:
    bandwidth:    float
    phase_margin: float


def open_loop(freqs, impedance, icp, kvco, ratio, reference):
    """Open-loop gain of the charge-pump loop at each frequency.

    icp in A, impedance from cpout in Ohm (complex), kvco in Hz/V. The
    detector's sampling is taken as a delay of half a reference period.
    """
    freqs     = _positive_series(freqs, "freqs")
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != freqs.shape or not np.all(np.isfinite(impedance)):
        raise ValueError("impedance must be finite and match freqs")
    for value, name in ((icp, "icp"), (kvco, "kvco"), (ratio, "ratio"), (reference, "reference")):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")

    s = 2j * np.pi * freqs
    return icp * impedance * kvco / (ratio * s) * np.exp(-s / (2 * reference))


def crossover(freqs, impedance, icp, kvco, ratio, reference):
    """Unity-gain frequency and phase margin, interpolated on log frequency."""
    freqs = _positive_series(freqs, "freqs")
    gain  = open_loop(freqs, impedance, icp, kvco, ratio, reference)
    level = np.log(np.abs(gain))

    # first fall through unity
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise ValueError("the loop gain never crosses unity in the range given")
    k = falls[0]
    share = level[k] / (level[k] - level[k + 1])
    log_f = np.log(freqs[k]) + share * (np.log(freqs[k + 1]) - np.log(freqs[k]))
    phase = np.unwrap(np.angle(gain))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    return LoopFigures(float(np.exp(log_f)), float(180 + np.degrees(at)))


def _positive_series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a list of at least two numbers")
    if not np.all(np.isfinite(array)) or np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be positive and rising")
    return array
