# ==============================================================================
# test_band_table.py        band points of bench model and bench noise
# ==============================================================================

import copy
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loopmodel
import model

VMID = 0.9


class FakeCorner:
    name   = "tt"
    bench  = "model"
    vdd    = 1.8
    vmid   = VMID
    folder = Path("/nonexistent")


def oscillator(band, vctrl):
    """Bands 60 MHz apart, band 0 highest, each rising 450 MHz/V at vmid
    and 200 MHz/V^2 above it."""
    offset = vctrl - VMID
    return 4.445e9 - 60e6 * band + 450e6 * offset + 200e6 * offset ** 2


@pytest.fixture
def runs(monkeypatch):
    """model.frequencies from the oscillator above, with each run's points logged."""
    log = []

    def fake(corner, name, points):
        log.append((name, list(points)))
        return [oscillator(band, vctrl) for band, vctrl in points]

    monkeypatch.setattr(model, "frequencies", fake)
    return log

# ------------------------------------------------------------------------------
# Points of one band
# ------------------------------------------------------------------------------

def test_next_points_start_either_side_of_vmid():
    assert model.next_points({VMID: 4.0e9}, 4.02e9, VMID) == [pytest.approx(0.8), pytest.approx(1.0)]


def test_next_points_extend_toward_the_target_in_both_orders():
    points = {0.8: 3.95e9, 0.9: 4.0e9, 1.0: 4.05e9}
    assert model.next_points(points, 4.08e9, VMID) == [pytest.approx(1.1)]
    assert model.next_points(points, 3.91e9, VMID) == [pytest.approx(0.7)]
    assert model.next_points(points, 4.03e9, VMID) == []


def test_next_points_stop_at_the_window():
    points = {1.1: 4.05e9, 1.2: 4.08e9, 1.25: 4.1e9}
    assert model.next_points(points, 4.2e9, 1.2) == [pytest.approx(1.3)]
    points[1.3] = 4.12e9
    with pytest.raises(ValueError, match="misses"):
        model.next_points(points, 4.2e9, 1.2)


def test_curve_brackets_the_target(runs):
    # band 8 reads 3.965 GHz at vmid; 4.05 GHz lies between 1.0 and 1.1 V
    points = model.curve(FakeCorner, 8, {VMID: oscillator(8, VMID)}, 4.05e9, "curve")
    assert sorted(points) == pytest.approx([0.8, 0.9, 1.0, 1.1])
    assert [name for name, _ in runs] == ["curve_0", "curve_1"]
    assert min(points.values()) < 4.05e9 < max(points.values())


def test_control_and_gain_at_the_lock_point(runs):
    points = model.curve(FakeCorner, 8, {VMID: oscillator(8, VMID)}, 4.0e9, "curve")
    vctrl = model.control_for(points, 4.0e9)
    # 3.965 GHz + 450 MHz/V x + 200 MHz/V^2 x^2 = 4.0 GHz
    exact = VMID + (-450e6 + np.sqrt(450e6 ** 2 + 4 * 200e6 * 35e6)) / (2 * 200e6)
    assert vctrl == pytest.approx(exact, abs=2e-3)
    assert model.gain_at(points.items(), vctrl) == pytest.approx(
        450e6 + 400e6 * (vctrl - VMID), rel=1e-6)


def test_control_for_interpolates_between_bracketing_points():
    assert model.control_for({0.8: 3.95e9, 0.9: 4.00e9, 1.0: 4.10e9}, 4.0e9) == pytest.approx(0.9)
    assert model.control_for({0.8: 3.90e9, 1.0: 4.10e9}, 4.0e9) == pytest.approx(0.9)
    assert model.control_for({0.8: 3.90e9, 1.0: 4.10e9}, 4.05e9) == pytest.approx(0.95)


def test_control_for_rejects_a_missed_or_falling_curve():
    with pytest.raises(ValueError):
        model.control_for({0.8: 4.05e9}, 4.0e9)
    with pytest.raises(ValueError, match="misses"):
        model.control_for({0.8: 3.9e9, 0.9: 3.95e9, 1.0: 3.98e9}, 4.0e9)
    with pytest.raises(ValueError, match="rise"):
        model.control_for({0.8: 4.1e9, 0.9: 4.0e9, 1.0: 3.9e9}, 4.0e9)

# ------------------------------------------------------------------------------
# Search and table
# ------------------------------------------------------------------------------

def test_search_counts_each_band_once(runs):
    band, counted = model.search_at_vmid(FakeCorner, 4.0e9, "search")
    # 4.445 GHz less 60 MHz a band: trials 8 (3.965 GHz, dropped), 4, 6 and 7
    # (4.025 GHz, kept), and 7 is nearer than 8
    assert band == 7
    assert sorted(counted) == [4, 6, 7, 8]
    assert len(runs) == len(counted)


def test_table_holds_curves_for_the_chosen_bands_only(runs):
    table, chosen = model.band_table(FakeCorner, [3.9e9, 4.0e9, 4.1e9])
    assert chosen == {3.9e9: 9, 4.0e9: 7, 4.1e9: 6}
    assert sorted(table) == list(range(16))
    assert {band for band, points in table.items() if len(points) >= 3} == {6, 7, 9}
    assert all(len(points) == 1 for band, points in table.items() if band not in (6, 7, 9))
    assert runs[0][1] == [(band, VMID) for band in range(16)]
    assert sum(len(points) for points in table.values()) < 32


def test_frequencies_reject_a_stopped_or_missing_point(monkeypatch, tmp_path):
    corner = FakeCorner()
    corner.folder = tmp_path

    def deck(log):
        def run(corner, name, body, includes=()):
            folder = tmp_path / name
            folder.mkdir()
            (folder / "run.log").write_text(log)
            return folder
        return run

    monkeypatch.setattr(model, "ngspice", deck("point_0 = 4.01e9\npoint_1 = 3.95e9\n"))
    assert model.frequencies(corner, "good", [(7, 0.9), (8, 0.9)]) == [4.01e9, 3.95e9]
    monkeypatch.setattr(model, "ngspice", deck("point_0 = 4.01e9\npoint_1 = 0\n"))
    with pytest.raises(ValueError, match="did not run"):
        model.frequencies(corner, "stopped", [(7, 0.9), (8, 0.9)])
    monkeypatch.setattr(model, "ngspice", deck("point_0 = 4.01e9\n"))
    with pytest.raises(ValueError, match="point_1"):
        model.frequencies(corner, "short", [(7, 0.9), (8, 0.9)])
    with pytest.raises(ValueError, match="band"):
        model.frequencies(corner, "bad", [(16, 0.9)])


def test_oscillator_circuit_is_bench_osc_without_its_analysis():
    lines = model.oscillator_circuit(FakeCorner)
    assert lines[0] == ".param vdd = 1.8"
    assert any(line.startswith("xvco") for line in lines)
    assert not any(line.lower().startswith((".include", ".control", ".end", "tran")) for line in lines)


def test_divide_by_16_is_stood_in_for_by_its_clock_input():
    assert model.stand_in("xdivfb  vddl   0      outfb  fb     ducq4_div16") == "cdivfb  outfb  0  5.7f"
    assert model.stand_in("xdivdm  vdd 0 outdm dm ducq4_div16") == "cdivdm  outdm  0  5.7f"
    for line in ("xquad   vddl   0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb",
                 "+       outfb  outdm  ducq4_quad", "* divide-by-16 as the load", ""):
        assert model.stand_in(line) == line
    lines = model.oscillator_circuit(FakeCorner)
    assert not any(line.split()[-1:] == ["ducq4_div16"] for line in lines)
    loads = [line.split() for line in lines if line.split()[-1:] == ["5.7f"]]
    assert sorted(fields[1] for fields in loads) == ["outdm", "outfb"]

# ------------------------------------------------------------------------------
# Model runs on the cut table
# ------------------------------------------------------------------------------

def test_model_reads_a_single_point_band_flat():
    fit = loopmodel.load_fit(ROOT / "tests" / "cases" / "fit_tt.json")
    fit["bands"]["3"] = [[0.9, 4.2e9]]
    volts, freqs = loopmodel.band_curve(loopmodel.check_fit(fit), 3)
    assert list(volts) == [0.9] and list(freqs) == [4.2e9]
    assert "pwl(v(vctrl), -0.1, 4.2, 0.9, 4.2, 1.9, 4.2)" in loopmodel.band_expression(fit)
    step = {"reference": 125e6, "mode": "step", "theta0": 0.0, "stop": 2e-6,
            "band": 3, "vctrl0": 0.9, "en_at": 20e-9}
    with pytest.raises(ValueError, match="no curve"):
        loopmodel.run(fit, step, Path("/nonexistent"))


def test_cold_start_in_a_band_without_curve_measures_it_and_runs_again(runs, monkeypatch):
    table = {band: {VMID: oscillator(band, VMID)} for band in range(16)}
    the_fit = {"bands": {str(band): sorted(points.items()) for band, points in table.items()}}
    ran = []

    def run_case(corner, fit, case, name):
        ran.append((name, copy.deepcopy(fit["bands"]["7"])))
        return {"band": np.array([8.0, 7.0])}

    monkeypatch.setattr(model, "run_case", run_case)
    model.cold_start(FakeCorner, table, the_fit, 125e6, 0.0, "cold")
    assert [name for name, _ in ran] == ["cold", "cold_again"]
    assert len(ran[0][1]) == 1 and len(ran[1][1]) >= 3
    assert len(table[7]) >= 3

    ran.clear()
    model.cold_start(FakeCorner, table, the_fit, 125e6, 0.0, "warm")
    assert [name for name, _ in ran] == ["warm"]

# ------------------------------------------------------------------------------
# Bench noise
# ------------------------------------------------------------------------------

def bench_noise():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_noise_locks_where_the_search_and_curve_say(runs):
    band, vctrl, kvco = bench_noise().lock_point(FakeCorner)
    assert band == 7
    # band 7 reads 4.025 GHz at vmid, so 4.0 GHz lies a little below it
    assert 0.8 < vctrl < VMID
    assert oscillator(7, vctrl) == pytest.approx(4.0e9, abs=1e6)
    assert kvco == pytest.approx(450e6 + 400e6 * (vctrl - VMID), rel=1e-6)
    assert bench_noise().noise.budget.__module__ == "noise"
    assert Path(bench_noise().noise.__file__).parent.name == "model"


def test_cover_extends_toward_a_lock_point_outside_the_points(runs):
    points = {0.8: oscillator(8, 0.8), 0.9: oscillator(8, 0.9), 1.0: oscillator(8, 1.0)}
    assert model.cover(FakeCorner, 8, points, 0.95, "cover") == points
    assert runs == []
    above = model.cover(FakeCorner, 8, points, 1.17, "cover")
    assert sorted(above) == pytest.approx([0.8, 0.9, 1.0, 1.1, 1.2])
    below = model.cover(FakeCorner, 8, points, 0.62, "cover")
    assert sorted(below) == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    with pytest.raises(ValueError, match="window"):
        model.cover(FakeCorner, 8, points, 1.35, "cover")
