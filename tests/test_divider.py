# ==============================================================================
# test_divider.py        known-answer tests of the divider post-processor
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "divider_post.py"
sys.path.insert(0, str(ROOT / "benches"))

from divider_post import (COLUMNS, SPREAD_NAMES, feed_count, phase_figures, sample_figures,
                          sample_spread, tank_ticks, window_start)

SUPPLY = 1.8
F_OUT  = 2.0e9
PERIOD = 1 / F_OUT
TANK   = PERIOD / 2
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


def waves(cycles=12, delays=(0, 90, 180, 270), duties=(0.5,) * 4, skews=None, edge=EDGE,
          feeds=(110e-12, 110e-12 + TANK / 2)):
    time = np.arange(0, cycles * PERIOD, STEP)
    data = {"time": time, "supply": np.full_like(time, SUPPLY),
            "clock": np.sin(2 * np.pi * 2 * F_OUT * (time - 10e-12))}
    for name, delay, duty in zip(COLUMNS[2:6], delays, duties):
        start = 50e-12 + delay / 360 * PERIOD
        data[name] = square(time, start, duty, edge, skews if name == "clk_q" else None)
    for name, start in zip(COLUMNS[6:], feeds):
        data[name] = square(time, start)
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


def test_each_spacing_and_duty_is_read_on_its_own_phases():
    data    = waves(delays=(0, 92, 180, 271), duties=(0.5, 0.52, 0.49, 0.5))
    figures = phase_figures(data["time"], data)
    assert figures.spacings == pytest.approx((92, 88, 91, 89), abs=1e-3)
    assert figures.duties   == pytest.approx((50, 52, 49, 50), abs=1e-3)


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


# feed count on ten tank periods

# Tank crossings every half period from -4 to 12 tank periods, and the index
# of the rise at 0, where the measured cycles begin.
TICKS = np.arange(-8, 25) * TANK / 2
FIRST = 8


def train(phase, missing=(), extra=()):
    """Rising edges every two tank periods from phase, with some left out or added."""
    edges = [2 * TANK * k + phase for k in range(-2, 7) if k not in missing]
    edges += [2 * TANK * k + phase + 0.3 * TANK for k in extra]
    return np.sort(edges)


@pytest.mark.parametrize("phase", [0, 0.3 * TANK, 0.5 * TANK, TANK, 1.7 * TANK])
def test_one_edge_every_two_tank_periods_reads_no_miss(phase):
    feed = feed_count(train(phase), TICKS, FIRST)
    assert feed.misses == 0
    assert feed.edges  == 5
    assert feed.ratio  == pytest.approx(2)


def test_edges_astride_a_tank_crossing_read_no_miss():
    # The edges fall 1 ps either side of every other tank rise.
    edges = [2 * TANK * k + (1e-12 if k % 2 else -1e-12) for k in range(-2, 7)]
    feed  = feed_count(np.array(edges), TICKS, FIRST)
    assert feed.misses == 0
    assert feed.ratio  == pytest.approx(2)


@pytest.mark.parametrize("missing, extra", [(1, 3), (3, 1)])
def test_missing_and_extra_edge_read_two_misses(missing, extra):
    feed = feed_count(train(0.9 * TANK, missing=(missing,), extra=(extra,)), TICKS, FIRST)
    assert feed.misses == 2
    assert feed.edges  == 5
    assert feed.ratio  == pytest.approx(2)


def test_missing_edge_alone_reads_one_miss():
    feed = feed_count(train(0.9 * TANK, missing=(2,)), TICKS, FIRST)
    assert feed.misses == 1
    assert feed.ratio  == pytest.approx(2.5)


def test_output_at_the_tank_rate_misses_every_cycle():
    edges = np.arange(-4, 14) * TANK + 0.4 * TANK
    feed  = feed_count(edges, TICKS, FIRST)
    assert feed.misses == 5
    assert feed.ratio  == pytest.approx(1)


def test_dead_output_misses_every_cycle_and_has_no_ratio():
    feed = feed_count(np.array([]), TICKS, FIRST)
    assert feed.misses == 5
    assert feed.edges  == 0
    assert math.isnan(feed.ratio)


@pytest.mark.parametrize("ticks, first", [(TICKS[::-1], FIRST), (np.append(TICKS[:-1], np.nan), FIRST),
                                          (TICKS, 2), (TICKS, 9), (TICKS[:26], FIRST)])
def test_garbled_tank_crossings_fail(ticks, first):
    with pytest.raises(ValueError, match="tank crossing"):
        feed_count(train(0.9 * TANK), ticks, first)


def test_garbled_edges_fail():
    with pytest.raises(ValueError, match="edges"):
        feed_count(np.array([0.2e-9, np.nan, 0.7e-9]), TICKS, FIRST)


# measured window

RISES = 10e-12 + np.arange(40) * TANK
RUN   = np.sort(np.concatenate([RISES, RISES[:-1] + TANK / 2]))


def test_tank_ticks_alternate_from_the_first_rise():
    time  = np.arange(0, 10e-9, STEP)
    ticks = tank_ticks(time, np.sin(2 * np.pi * (time - 10e-12) / TANK))
    assert ticks[0] == pytest.approx(10e-12, abs=1e-15)
    assert np.diff(ticks) == pytest.approx(np.full(ticks.size - 1, TANK / 2), abs=1e-15)


def test_tank_with_a_glitch_fails():
    time  = np.arange(0, 10e-9, STEP)
    clock = np.sin(2 * np.pi * (time - 10e-12) / TANK)
    clock[(time > 2.05e-9) & (time < 2.06e-9)] = -0.5
    with pytest.raises(ValueError, match="half periods run from"):
        tank_ticks(time, clock)


def test_window_starts_at_the_first_tank_rise_in_the_phases_window():
    first = window_start(RUN, start=1.0e-9)
    assert RUN[first] == pytest.approx(RISES[4])


def test_window_without_phases_holds_back_two_tank_periods():
    first = window_start(RUN)
    assert RUN[first]      == pytest.approx(RISES[-13])
    assert RUN[first + 20] == pytest.approx(RISES[-3])


@pytest.mark.parametrize("run, start", [(RUN[:25], None), (RUN, 8.0e-9), (RUN, 0.0)])
def test_too_few_tank_periods_fail(run, start):
    with pytest.raises(ValueError, match="too few"):
        window_start(run, start=start)


# one sample

@pytest.mark.parametrize("name, ratio, other", [("fbclk", "feed_ratio", "dummy_ratio"),
                                                ("dummyclk", "dummy_ratio", "feed_ratio")])
def test_each_feed_output_is_counted(name, ratio, other):
    data       = waves()
    data[name] = np.zeros_like(data["time"])
    figures, messages = sample_figures(data)
    assert figures["feed_misses"] == 5
    assert math.isnan(figures[ratio])
    assert figures[other] == pytest.approx(2)
    assert any(f"{name} missed 5 of 5" in message for message in messages)


def test_feed_swing_across_mid_supply_alone_is_no_edge():
    data = waves()
    data["fbclk"] = SUPPLY * (0.5 + 0.1 * np.sin(2 * np.pi * F_OUT * data["time"]))
    figures, messages = sample_figures(data)
    assert figures["feed_misses"] == 5
    assert math.isnan(figures["feed_ratio"])


def test_feed_runt_pulse_is_no_edge():
    # The pulse of fbclk from 7.2 periods, inside the measured cycles, reaches
    # only 70% of the supply.
    data  = waves()
    time  = data["time"]
    pulse = 110e-12 + 7 * PERIOD
    runt  = (time > pulse - 0.2 * PERIOD) & (time < pulse + 0.7 * PERIOD)
    data["fbclk"] = np.where(runt, np.minimum(data["fbclk"], 0.7 * SUPPLY), data["fbclk"])
    figures, _ = sample_figures(data)
    assert phase_figures(time, data).start < pulse
    assert figures["feed_misses"] == 1
    assert figures["feed_ratio"]  == pytest.approx(2.5)


def test_feed_edges_on_tank_rises_read_no_miss():
    # The tank rises at 10 ps plus whole periods, and so do both outputs.
    figures, messages = sample_figures(waves(feeds=(10e-12, 10e-12 + TANK)))
    assert figures["feed_misses"] == 0
    assert not messages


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
    assert figures["feed_misses"]  == 0
    assert figures["feed_ratio"]   == pytest.approx(2)
    assert figures["dummy_ratio"]  == pytest.approx(2)
    assert not result.stderr


def test_script_fails_the_rows_where_phases_do_not_toggle(tmp_path):
    data = waves()
    data["clk_i"]  = np.full_like(data["time"], 0.1)
    data["clk_ib"] = np.full_like(data["time"], SUPPLY - 0.1)
    write(tmp_path, data)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["quad_err_deg"] == 360
    assert figures["duty_min_pct"] == 0
    assert figures["duty_max_pct"] == 100
    assert figures["f_osc_ghz"]    == pytest.approx(4, rel=1e-6)
    assert figures["feed_misses"]  == 0
    assert "edge_ps" not in figures
    assert "clk_i, clk_ib did not toggle" in result.stderr


def test_script_counts_dead_feeds_beside_dead_phases(tmp_path):
    data = waves()
    for name in COLUMNS[2:]:
        data[name] = np.zeros_like(data["time"])
    write(tmp_path, data)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["quad_err_deg"] == 360
    assert figures["feed_misses"]  == 10
    assert math.isnan(figures["feed_ratio"]) and math.isnan(figures["dummy_ratio"])
    assert "fbclk missed 5 of 5" in result.stderr
    assert "dummyclk missed 5 of 5" in result.stderr


def test_script_fails_the_rows_where_phases_are_out_of_order(tmp_path):
    write(tmp_path, waves(delays=(0, 270, 180, 90)))
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["quad_err_deg"] == 360
    assert "toggle but give no figures" in result.stderr
    assert "out of order" in result.stderr


def test_script_fails_without_a_tank(tmp_path):
    data = waves()
    data["clock"] = np.zeros_like(data["time"])
    write(tmp_path, data)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "too few" in result.stderr
    assert not figures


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


# spread over samples

def printed(spacings, duties):
    return dict(zip(SPREAD_NAMES, list(spacings) + list(duties)))


def test_spread_of_known_samples():
    samples = [printed((91, 89, 90, 90), (50, 51, 49, 50)),
               printed((90, 90, 87, 93), (50, 50, 50, 52)),
               {"quad_err_deg": 360}]
    spread = sample_spread(samples)
    errors = np.array([1, -1, 0, 0, 0, 0, -3, 3])
    assert spread["samples"] == 2 and spread["still"] == 1
    assert spread["spacing_mean"] == pytest.approx(0)
    assert spread["spacing_sigma"] == pytest.approx(errors.std(ddof=1))
    assert spread["spacing_worst"] == pytest.approx(3)
    assert spread["duty_mean"] == pytest.approx(50.25)
    assert (spread["duty_low"], spread["duty_high"]) == (49, 52)


def test_spread_takes_the_worst_in_either_order():
    early = printed((86, 94, 90, 90), (50,) * 4)
    late  = printed((92, 88, 90, 90), (50,) * 4)
    assert sample_spread([early, late])["spacing_worst"] == pytest.approx(4)
    assert sample_spread([late, early])["spacing_worst"] == pytest.approx(4)


def test_spread_of_a_partial_sample_fails():
    partial = printed((90, 90, 90, 90), (50,) * 4)
    del partial["duty_q_pct"]
    with pytest.raises(ValueError, match="duty_q_pct"):
        sample_spread([partial])
    with pytest.raises(ValueError, match="none"):
        sample_spread([{"quad_err_deg": 360}])
