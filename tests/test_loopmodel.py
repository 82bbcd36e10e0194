# ==============================================================================
# test_loopmodel.py        fit checks, deck, output parsing and lock figures
# ==============================================================================

import copy
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loopmodel

CASES     = Path(__file__).resolve().parent / "cases"
REFERENCE = 125e6
PERIOD    = 1 / REFERENCE


@pytest.fixture
def fit():
    return loopmodel.load_fit(CASES / "fit_tt.json")


# fit

def test_hand_fit_reads_band_seven(fit):
    volts, freqs = loopmodel.band_curve(fit, 7)
    assert list(volts) == [0.4, 0.9, 1.3]
    assert list(freqs) == [3.882e9, 4.056e9, 4.244e9]


def test_control_voltage_for_four_gigahertz(fit):
    # 0.4 V + 0.5 V * (4.000 - 3.882) / (4.056 - 3.882)
    assert loopmodel.control_voltage(fit, 7, 4.0e9) == pytest.approx(0.739080, abs=1e-6)
    assert loopmodel.control_voltage(fit, 7, 4.15e9) == pytest.approx(1.1, abs=1e-6)
    with pytest.raises(ValueError, match="misses"):
        loopmodel.control_voltage(fit, 0, 4.0e9)


@pytest.mark.parametrize("damage", [
    lambda f: f.pop("icp_up"),
    lambda f: f.pop("header"),
    lambda f: f["bands"].__setitem__("16", f["bands"]["15"]),
    lambda f: f.__setitem__("bands", {}),
    lambda f: f.__setitem__("ratio", 16),
    lambda f: f.__setitem__("load", -1e-12),
    lambda f: f.__setitem__("vmid", "0.9"),
    lambda f: f.__setitem__("leakage", float("nan")),
    lambda f: f["bands"].__setitem__("3", [[0.4, 4e9], [0.9, 4.1e9]]),
    lambda f: f["bands"].__setitem__("3", [[0.4, 4e9], [0.9, 4.1e9], [0.8, 4.2e9]]),
    lambda f: f["bands"].__setitem__("3", [[0.4, 4e9], [0.9, 4.2e9], [1.3, 4.1e9]]),
    lambda f: f["bands"].__setitem__("3", [[0.4, 4e9], [0.9, "fast"], [1.3, 4.2e9]]),
    lambda f: f["bands"].__setitem__("3", [[0.4, 4e9, 1], [0.9, 4.1e9, 1], [1.3, 4.2e9, 1]]),
])
def test_damaged_fit_fails(fit, damage):
    broken = copy.deepcopy(fit)
    damage(broken)
    with pytest.raises(ValueError):
        loopmodel.check_fit(broken)


def test_garbled_or_missing_fit_file_fails(tmp_path):
    garbled = tmp_path / "fit_garbled.json"
    garbled.write_text('{"corner": "tt", "bands": {')
    with pytest.raises(ValueError, match="unreadable"):
        loopmodel.load_fit(garbled)
    with pytest.raises(ValueError, match="unreadable"):
        loopmodel.load_fit(tmp_path / "fit_none.json")


@pytest.mark.parametrize("change", [
    {"theta0": 1.0},
    {"theta0": -1.2},
    {"mode": "open"},
    {"band": 16},
    {"en_at": 1e-9},
    {"reference": 0},
    {"vctrl0": "0.74"},
])
def test_bad_case_fails(change):
    case = {"reference": REFERENCE, "mode": "step", "theta0": 0.0375, "stop": 2e-6,
            "band": 7, "vctrl0": 0.74, "en_at": 20e-9}
    case.update(change)
    with pytest.raises(ValueError):
        loopmodel.check_case(case)


# deck

def evaluate(expression, vctrl, bits):
    """The B-source frequency expression evaluated in Python, in GHz."""
    text = expression.replace("\n+", " ")
    for k, bit in enumerate(bits):
        text = text.replace(f"v(band{k})", str(bit))

    def pwl(x, *pairs):
        return float(np.interp(x, pairs[0::2], pairs[1::2]))

    text = text.replace("v(vctrl)", repr(vctrl))
    return eval(text, {"pwl": pwl})


def test_band_expression_selects_the_coded_band(fit):
    expression = loopmodel.band_expression(fit)
    band_seven = [1, 1, 1, 0]
    assert evaluate(expression, 0.65, band_seven) == pytest.approx(3.969, abs=1e-9)
    assert evaluate(expression, 1.1, [0, 0, 0, 1]) == pytest.approx((3.996 + 4.179) / 2, abs=1e-9)
    # flat beyond the end points
    assert evaluate(expression, 0.0, band_seven) == pytest.approx(3.882, abs=1e-9)
    assert evaluate(expression, 1.8, band_seven) == pytest.approx(4.244, abs=1e-9)
    # a bit halfway blends its two bands
    halfway = evaluate(expression, 0.9, [0.5, 1, 1, 0])
    assert halfway == pytest.approx((4.111 + 4.056) / 2, abs=1e-9)


def test_time_step_gives_forty_points_a_logic_clock():
    assert loopmodel.time_step({"reference": REFERENCE}) == pytest.approx(0.4e-9)


def test_deck_is_filled(fit, tmp_path):
    case = {"reference": REFERENCE, "mode": "cold", "theta0": -0.9, "stop": 20e-6}
    deck = loopmodel.write_deck(fit, case, tmp_path, "/lib/ducq4_ctrl.so").read_text()
    assert not re.search(r"@\w+@", deck)
    assert '.include "' + str(loopmodel.ROOT / "tests" / "cases" / "kit_tt.spice") + '"' in deck
    assert "v(theta)=-0.9 " in deck
    assert 'simulation="/lib/ducq4_ctrl.so"' in deck
    assert "tran 4.000000e-10 2.000000e-05 0 4.000000e-10 uic" in deck


def test_missing_kit_file_fails(fit, tmp_path):
    fit["header"] = "model/no_such_header.spice"
    case = {"reference": REFERENCE, "mode": "cold", "theta0": 0.0, "stop": 1e-6}
    with pytest.raises(loopmodel.ModelError, match="missing"):
        loopmodel.write_deck(fit, case, tmp_path, "/lib/x.so")


# ngspice output

HEADER = "time " + " ".join(f"v({probe})" for probe in loopmodel.PROBES)


def write_table(path, rows, header=HEADER):
    lines = [header] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_output_columns_by_name(tmp_path):
    rows = [[k * 1e-9] + [k + 0.1 * j for j in range(len(loopmodel.PROBES))] for k in range(3)]
    write_table(tmp_path / "out.txt", rows)
    data = loopmodel.read_output(tmp_path / "out.txt")
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert data["theta"][2] == pytest.approx(2.2)
    assert data["lol"][1] == pytest.approx(1 + 0.1 * 11)


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "word", "short", "time"])
def test_damaged_output_fails(tmp_path, damage):
    path = tmp_path / "out.txt"
    rows = [[k * 1e-9] + [0.5] * len(loopmodel.PROBES) for k in range(3)]
    if damage == "empty":
        path.write_text("")
    elif damage == "header":
        write_table(path, rows, HEADER.replace("v(theta)", "v(phase)"))
    elif damage == "word":
        write_table(path, rows)
        path.write_text(path.read_text().replace("5.000000e-01", "nan(ind)", 1))
    elif damage == "short":
        write_table(path, [rows[0][:-1]] + rows[1:])
    elif damage == "time":
        write_table(path, rows[::-1])
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_output(path)


def test_log_errors_fail():
    loopmodel.check_log("Circuit: ducq4\nNo. of Data Rows : 10\n", 0)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.check_log("Error: no such vector v(theta)\n", 0)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.check_log("doAnalyses: TRAN:  Timestep too small\n", 0)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.check_log("", 1)


# lock figures

def record(settle_at, lock_at, stop=20e-6, final=-0.0017, step=5e-9):
    """Phase error falling linearly from 0.3 cycle to final at settle_at."""
    time = np.arange(0, stop, step)
    theta = np.where(time < settle_at, final + 0.3 * (settle_at - time) / settle_at, final)
    lock = (time >= lock_at).astype(int)
    return {"time": time, "theta": theta, "lock": lock}


def test_flag_time_is_the_last_rise():
    time = np.arange(10) * 1e-6
    assert loopmodel.flag_time(time, [0, 0, 1, 1, 0, 0, 1, 1, 1, 1]) == pytest.approx(6e-6)
    for flag in ([0] * 10, [1] * 10, [0, 0, 1, 1, 1, 1, 1, 1, 1, 0]):
        with pytest.raises(ValueError):
            loopmodel.flag_time(time, flag)
    with pytest.raises(ValueError):
        loopmodel.flag_time(time, [0, 1, 1])


def test_settle_time_against_the_ramp():
    # 10 ps is 0.00125 cycle, entered 0.00125 / 0.3 of settle_at early.
    data = record(8e-6, 15e-6)
    expected = 8e-6 * (1 - 0.00125 / 0.3)
    assert loopmodel.settle_time(data["time"], data["theta"], REFERENCE) == pytest.approx(expected, abs=6e-9)


def test_settle_time_fails_while_moving_or_short():
    time = np.arange(0, 20e-6, 5e-9)
    with pytest.raises(ValueError, match="moving"):
        loopmodel.settle_time(time, 0.01 * np.sin(2 * np.pi * 1e6 * time), REFERENCE)
    with pytest.raises(ValueError, match="shorter"):
        loopmodel.settle_time(time[:50], np.zeros(50), REFERENCE)
    with pytest.raises(ValueError):
        loopmodel.settle_time(time, np.full(time.size, np.nan), REFERENCE)


@pytest.mark.parametrize("settle_at, lock_at, later", [
    (8e-6, 15e-6, "flag"),
    (15e-6, 8e-6, "phase"),
])
def test_lock_time_takes_the_later(settle_at, lock_at, later):
    data = record(settle_at, lock_at)
    found = loopmodel.lock_time(data, REFERENCE)
    if later == "flag":
        assert found == pytest.approx(lock_at, abs=6e-9)
    else:
        assert found == pytest.approx(settle_at * (1 - 0.00125 / 0.3), abs=6e-9)


def test_static_offset_sign_and_size():
    data = record(8e-6, 15e-6)
    assert loopmodel.static_offset(data, REFERENCE) == pytest.approx(-0.0017 * PERIOD)
    data["theta"] = -data["theta"]
    assert loopmodel.static_offset(data, REFERENCE) == pytest.approx(0.0017 * PERIOD)


# ngspice

def test_step_run_settles_to_the_pump_offset(fit, tmp_path):
    """A short step at band 7: the offset is net charge over Icp, divided clock ahead."""
    case = {"reference": REFERENCE, "mode": "step", "theta0": 300e-12 / PERIOD, "stop": 2.0e-6,
            "band": 7, "vctrl0": loopmodel.control_voltage(fit, 7, 4.0e9), "en_at": 20e-9}
    result = loopmodel.run(fit, case, tmp_path)
    assert set(result) == set(loopmodel.RESULTS)
    assert result["theta"][0] == pytest.approx(0.0375)
    assert np.all(result["band"] == 7)
    assert result["f_osc"][0] == pytest.approx(4.0e9, rel=1e-6)
    expected = -fit["net_charge"] / fit["icp_up"]
    assert loopmodel.static_offset(result, REFERENCE, cycles=20) == pytest.approx(expected, abs=0.2e-12)
    assert result["vctrl"][-1] == pytest.approx(case["vctrl0"], abs=2e-3)


def test_cold_start_holds_at_vmid_with_band_eight(fit, tmp_path):
    """The first microseconds from reset: the logic holds cpout at vmid at band 1000."""
    case = {"reference": REFERENCE, "mode": "cold", "theta0": 0.5, "stop": 3.0e-6}
    result = loopmodel.run(fit, case, tmp_path)
    after = result["time"] > 0.2e-6
    assert np.all(result["hold"][after] > 0.99)
    assert np.all(result["en"][after] < 0.01)
    assert np.all(result["band"][after] == 8)
    assert np.all(result["lock"] == 0) and np.all(result["lol"] == 0)
    assert np.all(result["theta"] == pytest.approx(0.5))
    assert result["vctrl"][0] == pytest.approx(0.0, abs=1e-6)
    assert result["vctrl"][-1] == pytest.approx(fit["vmid"], abs=4e-3)
    assert result["f_osc"][-1] == pytest.approx(3.996e9, rel=2e-5)


def test_partial_fit_serves_a_step_alone(fit, tmp_path):
    partial = dict(fit, bands={"7": fit["bands"]["7"]})
    cold = {"reference": 125e6, "mode": "cold", "theta0": 0.0, "stop": 1e-6}
    step = {"reference": 125e6, "mode": "step", "theta0": 0.0, "stop": 1e-6,
            "band": 8, "vctrl0": 0.9, "en_at": 20e-9}
    with pytest.raises(ValueError):
        loopmodel.run(partial, cold, tmp_path / "cold")
    with pytest.raises(ValueError):
        loopmodel.run(partial, step, tmp_path / "step")
