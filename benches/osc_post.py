# ==============================================================================
# osc_post.py        band figures from the oscillator sweep
# ==============================================================================

import os
import sys
from pathlib import Path

from measure import band_figures

BANDS  = 16
POINTS = 5


def read_table(path):
    """Band -> [(vctrl, freq)] from lines of band, vctrl in V and freq in Hz."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")

    table = {}
    lines = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            band, vctrl, freq = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number} is not 'band vctrl_v freq_hz'") from None
        if not band.is_integer():
            raise ValueError(f"{path}:{number} has band {band}, not a whole number")
        table.setdefault(int(band), []).append((vctrl, freq))
        lines += 1

    if lines != BANDS * POINTS:
        raise ValueError(f"{path} has {lines} lines, expected {BANDS * POINTS}")
    if sorted(table) != list(range(BANDS)) or any(len(points) != POINTS for points in table.values()):
        raise ValueError(f"{path} does not hold {POINTS} points for each of bands 0 to {BANDS - 1}")
    return table


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def _supply():
    value = _environment("SIGNOFF_VDD")
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def main():
    try:
        run_dir = Path(_environment("SIGNOFF_DIR"))
        vdd     = _supply()
        figures = band_figures(read_table(run_dir / "osc_table.txt"), vdd / 2)
    except (ValueError, OSError) as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    # A disagreement between bands prints 0 so that the row fails, not the run.
    signs     = set(figures.gain_signs.values())
    gain_sign = signs.pop() if len(signs) == 1 else 0

    print(f"f_low_ghz = {figures.f_low / 1e9:.6g}")
    print(f"f_high_ghz = {figures.f_high / 1e9:.6g}")
    print(f"overlap_pct = {figures.overlap_pct:.6g}")
    print(f"reach_mhz = {figures.reach / 1e6:.6g}")
    print(f"monotonic = {figures.monotonic}")
    print(f"gain_sign = {gain_sign:+d}" if gain_sign else "gain_sign = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
