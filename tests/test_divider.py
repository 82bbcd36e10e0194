# ==============================================================================
# test_divider.py        known-answer tests of the phase post-processor
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "divider_post.py"
sys.path.insert(0, str(ROOT / "benches"))

from divider_post import COLUMNS, phase_figures

SUPPLY = 1.8
F_OUT  = 2.0e9
PERIOD = 1 / F_OUT
STEP   = 1e-12
EDGE   = 50e-12


def square(time, delay, duty=0.5, edge=EDGE, skews=None):
    """Clock of linear edges, rising at delay plus whole periods."""
    count = int(time[-1] / PERIOD) + 2
    skews = np.zeros(count) if skews is None else np.asarray(skews)
    wave  = np.zeros_like(time)
    for k in range(count):
        rise = delay + k * PERIOD + skews[k % skews.size]
        fall = rise + duty * PERIOD
        up   = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        wave += up - down
    return SUPPLY * wave


def waves(cycles=12, delays=(0, 90, 180, 270), duties=(0.5,) * 4, skews=None, edge=EDGE):
    time = np.arange(0, cycles * PERIOD, STEP)
    data = {"time": time, "supply": np.full_like(time, SUPPLY),
            "clock": np.sin(2 * np.pi * 2 * F_OUT * (time - 10e-12))}
    for name, delay, duty in zip(COLUMNS[2:], delays, duties):
        start = 50e-12 + delay / 360 * PERIOD
        data[name] = square(time, start, duty, edge, skews if name == "clk_q" else None)
    return data


def write(folder, data, names=COLUMNS):
    columns = []
    for name in names:
        columns += [data["time"], data[name]]
    np.savetxt(folder / "phases.txt", np.column_stack(columns), fmt="%.10e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result  = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


# known answers

def test_ideal_quadrature_reads_zero_error_and_half_duty():
    data    = waves()
    figures = phase_figures(data["time"], data)
    assert figures.quad_err_deg == pytest.approx(0, abs=1e-3)
    assert figures.duty_min_pct == pytest.approx(50, abs=1e-3)
    assert figures.duty_max_pct == pytest.approx(50, abs=1e-3)
    assert figures.f_clock      == pytest.approx(2 * F_OUT, rel=1e-6)


def test_late_q_reads_its_delay():
    data    = waves(delays=(0, 93, 180, 270))
    figures = phase_figures(data["time"], data)
    assert figures.quad_err_deg == pytest.approx(3, abs=1e-3)


def test_short_spacing_counts_as_much_as_a_long_one():
    data    = waves(delays=(0, 91, 182, 273))
    figures = phase_figures(data["time"], data)
    assert figures.quad_err_deg == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("duties", [(0.5, 0.25, 0.5, 0.52), (0.52, 0.5, 0.25, 0.5)])
def test_duty_reads_each_phase(duties):
    data    = waves(duties=duties)
    figures = phase_figures(data["time"], data)
    assert figures.duty_min_pct == pytest.approx(25, abs=1e-3)
    assert figures.duty_max_pct == pytest.approx(52, abs=1e-3)


def test_edge_reads_twenty_to_eighty_percent():
    data    = waves(edge=80e-12)
    figures = phase_figures(data["time"], data)
    assert figures.edge == pytest.approx(0.6 * 80e-12, rel=1e-3)


# worst over the measured periods

@pytest.mark.parametrize("skews", [(0, 0, 0, 0, 0, 0, 2e-12, 0, 4e-12, 0, 0, 0),
                                   (0, 0, 0, 0, 0, 0, 4e-12, 0, 2e-12, 0, 0, 0)])
def test_worst_period_is_taken_in_either_order(skews):
    # Q is late in two of the last five measured periods, by 2 and 4 ps.
    data    = waves(cycles=12, skews=skews)
    figures = phase_figures(data["time"], data)
    assert figures.quad_err_deg == pytest.approx(360 * 4e-12 / PERIOD, rel=1e-3)


def test_unsettled_periods_before_the_window_are_ignored():
    skews   = (15e-12,) + (0,) * 11
    data    = waves(cycles=12, skews=skews)
    figures = phase_figures(data["time"], data)
    assert figures.quad_err_deg == pytest.approx(0, abs=1e-3)


# broken phases and inputs

def test_swapped_q_and_qb_fail():
    data = waves(delays=(0, 270, 180, 90))
    with pytest.raises(ValueError, match="out of order"):
        phase_figures(data["time"], data)


def test_missing_phase_edges_fail():
    data = waves()
    data["clk_ib"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="clk_ib rising"):
        phase_figures(data["time"], data)


def test_too_few_periods_fail():
    data = waves(cycles=5)
    with pytest.raises(ValueError, match="rising edges, needs"):
        phase_figures(data["time"], data)


def test_clock_not_twice_the_phases_fails():
    data = waves()
    data["clock"] = np.sin(2 * np.pi * 3 * F_OUT * data["time"])
    with pytest.raises(ValueError, match="not half"):
        phase_figures(data["time"], data)


# end to end

def test_script_prints_figures(tmp_path):
    write(tmp_path, waves(delays=(0, 92, 180, 270), duties=(0.5, 0.5, 0.51, 0.5)))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["quad_err_deg"] == pytest.approx(2, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=1e-3)
    assert figures["duty_max_pct"] == pytest.approx(51, abs=1e-3)
    assert figures["f_osc_ghz"]    == pytest.approx(4, rel=1e-6)
    assert figures["edge_ps"]      == pytest.approx(30, rel=1e-3)


def test_script_fails_without_data(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not figures


def test_script_fails_on_a_garbled_line(tmp_path):
    write(tmp_path, waves())
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "phases.txt").write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_script_fails_on_a_missing_column(tmp_path):
    write(tmp_path, waves(), names=COLUMNS[:-1])
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert not figures
