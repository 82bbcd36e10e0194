# ==============================================================================
# test_side_by_side.py        runs of one bench in worker processes
# ==============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loop
import model
import spice

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"


def corner():
    return SimpleNamespace(bench="test", cpu={})


# calls for the workers

def slow_square(corner, value, delay, name):
    time.sleep(delay)
    corner.cpu[name] = value
    return value * value


def burn(corner, seconds, name):
    start = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=seconds)], check=True)
    corner.cpu[name] = spice.cpu_seconds() - start
    return os.getpid()


def fail(corner, message):
    raise ValueError(message)


def leave(corner, message):
    sys.exit(message)


# results, order and CPU

def test_results_and_runs_keep_the_order_given():
    here = corner()
    results = spice.side_by_side(here, {"first":  (slow_square, 2, 0.6, "run_first"),
                                        "second": (slow_square, 3, 0.0, "run_second"),
                                        "third":  (slow_square, 4, 0.3, "run_third")})
    assert list(results.items()) == [("first", 4), ("second", 9), ("third", 16)]
    assert list(here.cpu.items()) == [("run_first", 2), ("run_second", 3), ("run_third", 4)]


def test_calls_overlap_and_stay_within_the_workers():
    start = time.monotonic()
    spice.side_by_side(corner(), {f"call{k}": (slow_square, k, 1.0, f"run{k}") for k in range(3)})
    assert time.monotonic() - start < 2.5
    start = time.monotonic()
    spice.side_by_side(corner(), {f"call{k}": (slow_square, k, 1.0, f"run{k}") for k in range(3)},
                       workers=2)
    assert time.monotonic() - start > 1.9


def test_cpu_of_every_run_is_counted():
    here = corner()
    start = spice.cpu_seconds()
    pids = spice.side_by_side(here, {"late": (burn, 0.6, "late"), "early": (burn, 0.3, "early")})
    assert pids["late"] != pids["early"] != os.getpid()
    assert 0.55 < here.cpu["late"] < 0.9
    assert 0.25 < here.cpu["early"] < 0.6
    assert spice.cpu_seconds() - start > 0.85


def test_counted_form_leaves_the_corner_alone():
    here = corner()
    results = spice.counted_side_by_side(here, {"one": (slow_square, 5, 0.0, "run_one")})
    assert results == {"one": (25, {"run_one": 5})}
    assert here.cpu == {}


# failures

def test_a_failing_call_stops_with_its_name():
    with pytest.raises(RuntimeError, match="broken failed: ValueError: no crossing"):
        spice.side_by_side(corner(), {"fine":   (slow_square, 2, 0.2, "run_fine"),
                                      "broken": (fail, "no crossing")})


def test_a_call_that_exits_stops_with_its_message():
    with pytest.raises(RuntimeError, match="short_late failed: SystemExit: loop: ngspice failed"):
        spice.side_by_side(corner(), {"short_late": (leave, "loop: ngspice failed")})


def test_no_calls_is_an_error():
    with pytest.raises(ValueError):
        spice.side_by_side(corner(), {})


def test_figures_printed_before_are_printed_once(tmp_path):
    script = "\n".join([
        "import sys",
        f"sys.path.insert(0, {str(ROOT / 'benches')!r})",
        f"sys.path.insert(0, {str(ROOT / 'tests')!r})",
        "from types import SimpleNamespace",
        "import spice",
        "import test_side_by_side as calls",
        "print('figure = 1')",
        "spice.side_by_side(SimpleNamespace(bench='test', cpu={}),",
        "                   {'a': (calls.slow_square, 1, 0, 'a'), 'b': (calls.slow_square, 2, 0, 'b')})",
        "print('figure = 2')"])
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["figure = 1", "figure = 2"]


# bench loop's curve points

def test_tuning_takes_the_points_that_one_at_a_time_took(monkeypatch):
    def in_turn(corner, tasks):
        return {name: function(corner, *arguments) for name, (function, *arguments) in tasks.items()}

    def frequency(volts):
        return 4.0e9 + 0.4e9 * (volts - centre)

    monkeypatch.setattr(loop, "side_by_side", in_turn)
    monkeypatch.setattr(loop, "delay_run", lambda corner, band, low, high: (frequency(low), 1e-9))
    monkeypatch.setattr(loop, "curve_point", lambda corner, band, volts, name: frequency(volts))
    here = SimpleNamespace(vmid=0.9)
    for centre, below, above in ((0.9, 0.85, 0.95), (0.80, 0.70, 0.85), (1.0, 0.95, 1.1)):
        curve, delay = loop.tuning(here, 8)
        assert sorted(curve) == pytest.approx(sorted([0.75, 0.9, 1.05, below, above]))
        assert delay == 1e-9
        assert all(curve[v] == pytest.approx(frequency(v)) for v in curve)


# bench model's cold starts

def record(band):
    return {"band": np.full(10, band), "time": np.arange(10.0), "vctrl": np.full(10, 0.9)}


@pytest.fixture
def starts(monkeypatch):
    """model.run_case and model.curve logged instead of run; cold starts end in
    the band given by ends."""
    log = SimpleNamespace(cases={}, curves=[], ends={})

    def run_case(corner, the_fit, case, name):
        log.cases[name] = dict(case)
        return record(log.ends[name.removesuffix("_again")])

    def curve(corner, band, points, target, name):
        log.curves.append(band)
        return {0.8: 3.9e9, 0.9: 4.0e9, 1.0: 4.1e9}

    def ahead(corner, tasks):
        return {name: (function(corner, *arguments), {name: 10.0})
                for name, (function, *arguments) in tasks.items()}

    monkeypatch.setattr(model, "run_case", run_case)
    monkeypatch.setattr(model, "curve", curve)
    monkeypatch.setattr(model, "counted_side_by_side", ahead)
    monkeypatch.setattr(model.loopmodel, "build_oscillator", lambda: None)
    monkeypatch.setattr(model.loopmodel, "build_logic", lambda: None)
    return log


def table():
    return {band: ({0.8: 1, 0.9: 2, 1.0: 3} if band in (6, 8, 10) else {0.9: 2})
            for band in range(16)}


def test_starts_ahead_run_the_cases_that_cold_start_runs(starts):
    the_fit = {"bands": {}}
    names = {"cold_125p000": (125e6, 0.0), "offset_minus0p9": (125e6, -0.9)}
    starts.ends = {"cold_125p000": 8, "offset_minus0p9": 8}
    model.starts_ahead(SimpleNamespace(cpu={}), the_fit, names)
    ahead = dict(starts.cases)
    for name, (reference, theta0) in names.items():
        model.cold_start(SimpleNamespace(cpu={}), table(), the_fit, reference, theta0, name)
    assert starts.cases == ahead
    assert ahead["offset_minus0p9"] == {"reference": 125e6, "mode": "cold", "theta0": -0.9,
                                        "stop": model.COLD_STOP}


def test_starts_in_chosen_bands_are_taken_from_ahead(starts):
    names = {"cold_a": (121.875e6, 0.0), "cold_b": (125e6, 0.0), "cold_c": (128.125e6, 0.0)}
    starts.ends = {"cold_a": 10, "cold_b": 8, "cold_c": 6}
    here = SimpleNamespace(cpu={"bands_vmid": 1.0})
    ahead = model.starts_ahead(here, {"bands": {}}, names)
    starts.cases.clear()
    for name in ("cold_c", "cold_a", "cold_b"):
        taken = model.taken_start(here, table(), {"bands": {}}, ahead, name, *names[name])
        assert int(taken["band"][-1]) == starts.ends[name]
    assert starts.cases == {} and starts.curves == []
    assert list(here.cpu) == ["bands_vmid", "cold_c", "cold_a", "cold_b"]


def test_a_start_in_a_band_without_curve_runs_it_and_the_rest_again(starts):
    names = {"cold_a": (121.875e6, 0.0), "cold_b": (125e6, 0.0), "cold_c": (128.125e6, 0.0)}
    starts.ends = {"cold_a": 10, "cold_b": 7, "cold_c": 6}
    here = SimpleNamespace(cpu={})
    the_fit = {"bands": {}}
    bands = table()
    ahead = model.starts_ahead(here, the_fit, names)
    starts.cases.clear()
    for name in names:
        model.taken_start(here, bands, the_fit, ahead, name, *names[name])
    assert list(starts.cases) == ["cold_b", "cold_b_again", "cold_c"]
    assert starts.curves == [7]
    assert len(bands[7]) == 3 and "7" in the_fit["bands"]
    assert list(here.cpu) == ["cold_a"]
