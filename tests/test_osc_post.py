# ==============================================================================
# test_osc_post.py        oscillator post-processor run end to end
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "osc_post.py"
VCTRL  = (0.5, 0.7, 0.9, 1.1, 1.3)
ORDER  = [*range(0, 16, 2), *range(1, 16, 2)]


def band_lines(gain=0.25e9, falling_band=None):
    lines = []
    for band in ORDER:
        centre = 4.45e9 - 0.06e9 * band
        slope  = -gain if band == falling_band else gain
        lines += [f"{band} {v:.3f} {centre + slope * (v - 0.9):.6e}" for v in VCTRL]
    return lines


def run(tmp_path, lines, vdd="1.8"):
    (tmp_path / "osc_table.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, figures


def test_osc_post_prints_band_figures(tmp_path):
    result, figures = run(tmp_path, band_lines())
    assert result.returncode == 0, result.stderr
    assert float(figures["f_low_ghz"])   == pytest.approx(3.45)
    assert float(figures["f_high_ghz"])  == pytest.approx(4.55)
    assert float(figures["overlap_pct"]) == pytest.approx(70.0)
    assert float(figures["reach_mhz"])   == pytest.approx(100.0)
    assert figures["monotonic"] == "1"
    assert figures["gain_sign"] == "+1"


def test_osc_post_prints_zero_for_mixed_gain(tmp_path):
    result, figures = run(tmp_path, band_lines(falling_band=6))
    assert result.returncode == 0, result.stderr
    assert figures["gain_sign"] == "0"
    assert figures["monotonic"] == "1"


def test_osc_post_prints_negative_gain(tmp_path):
    result, figures = run(tmp_path, band_lines(gain=-0.25e9))
    assert figures["gain_sign"] == "-1"


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[-1:],
    lambda lines: lines[:7] + ["3 0.9 four"] + lines[8:],
    lambda lines: lines[:7] + ["3 0.9"] + lines[8:],
    lambda lines: lines[:5] + [lines[0]] + lines[6:],
])
def test_osc_post_fails_on_garbled_table(tmp_path, damage):
    result, figures = run(tmp_path, damage(band_lines()))
    assert result.returncode != 0
    assert "osc_post:" in result.stderr
    assert figures == {}


def test_osc_post_fails_on_missing_table_or_supply(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    result, _ = run(tmp_path, band_lines(), vdd="high")
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
