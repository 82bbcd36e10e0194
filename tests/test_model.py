# ==============================================================================
# test_model.py        lock time, gain and locked state of model runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model

REFERENCE = 125e6


def record(settle_at, lock_at, stop=20e-6, final=-0.002, step=5e-9):
    """Phase error falling from 0.3 cycle to final, reaching it at settle_at."""
    time = np.arange(0, stop, step)
    theta = np.where(time < settle_at, 0.3 * (settle_at - time) / settle_at + final, final)
    lock = (time >= lock_at).astype(int)
    band = np.full(time.size, 7.0)
    vctrl = np.full(time.size, 0.91)
    return {"time": time, "theta": theta, "lock": lock, "band": band, "vctrl": vctrl}


def test_lock_time_from_reset_takes_the_later_criterion():
    # 10 ps is 0.00125 cycle at 125 MHz, so the ramp enters the band just
    # before settle_at.
    late_flag = model.lock_time(record(8e-6, 15e-6), REFERENCE)
    late_settle = model.lock_time(record(15e-6, 8e-6), REFERENCE)
    assert late_flag == pytest.approx(15e-6 - 50e-9, abs=10e-9)
    assert late_settle == pytest.approx(15e-6 - 50e-9, abs=0.1e-6)
    assert late_settle < 15e-6 - 50e-9


def test_lock_time_none_without_lock_or_settling():
    assert model.lock_time(record(8e-6, 30e-6), REFERENCE) is None
    assert model.lock_time(record(19.9e-6, 5e-6), REFERENCE) is None


def test_gain_of_a_quadratic_band():
    # f = 4 GHz + 400 MHz/V (v - 0.9) + 200 MHz/V^2 (v - 0.9)^2
    volts = np.linspace(0.4, 1.3, 5)
    points = [(v, 4e9 + 4e8 * (v - 0.9) + 2e8 * (v - 0.9) ** 2) for v in volts]
    assert model.gain_at(points, 0.9) == pytest.approx(4e8, rel=1e-6)
    assert model.gain_at(points, 1.2) == pytest.approx(4e8 + 2 * 2e8 * 0.3, rel=1e-6)
    assert model.gain_at(list(reversed(points)), 0.6) == pytest.approx(4e8 - 2 * 2e8 * 0.3, rel=1e-6)


def test_gain_rejects_bad_tables():
    with pytest.raises(ValueError):
        model.gain_at([(0.4, 3.9e9), (1.3, 4.1e9)], 0.9)
    with pytest.raises(ValueError):
        model.gain_at([(0.4, 3.9e9), (0.9, 4.0e9), (1.3, 4.1e9)], 1.4)


def test_locked_state_takes_the_final_band():
    run = record(5e-6, 6e-6)
    assert model.locked_state(run) == (7, pytest.approx(0.91))
    run["band"][-10:] = 6
    run["vctrl"][-10:] = 0.5
    assert model.locked_state(run) == (6, pytest.approx(0.5))


class Captured(Exception):
    pass


class Corner:
    vdd, vmid = 1.8, 0.9


def captured_decks(monkeypatch, modules, measures):
    """Each deck that the measures would run, by name, stopped before ngspice."""
    decks = {}

    def capture(corner, name, body, includes=()):
        decks[name] = body
        raise Captured

    for module in modules:
        monkeypatch.setattr(module, "ngspice", capture)
    for measure in measures:
        with pytest.raises(Captured):
            measure()
    return decks


def test_net_charge_and_reset_width_share_one_deck(monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import noise

    decks = captured_decks(monkeypatch, (model, noise),
                           (lambda: model.net_charge(Corner, 125e6),
                            lambda: noise.reset_width(Corner, 125e6)))
    circuit = {name: body.split(".control")[0] for name, body in decks.items()}
    assert circuit["charge"] == circuit["noise_reset"]
    assert "vsense cpout  filter 0" in circuit["charge"]
    assert "pulse(0 1.8 2n 100p 100p 3.9e-09 8e-09)" in circuit["charge"]
    assert "integ i(vsense)" in decks["charge"] and "wrdata out.txt v(up) v(dn)" in decks["noise_reset"]


def test_pump_gain_from_unequal_slopes():
    # 400 uA up and 360 uA down over 20 ps, with 0.4 fC at zero error
    up, down = model.slopes(0.4e-15, 0.4e-15 + 8.0e-15, 0.4e-15 - 7.2e-15, 20e-12)
    assert up == pytest.approx(400e-6)
    assert down == pytest.approx(360e-6)
    up, down = model.slopes(-0.4e-15, -0.4e-15 + 7.2e-15, -0.4e-15 - 8.0e-15, 20e-12)
    assert (up, down) == (pytest.approx(360e-6), pytest.approx(400e-6))


@pytest.mark.parametrize("late, early", [(-8e-15, 7e-15), (0.4e-15, -7e-15), (8e-15, float("nan"))])
def test_pump_gain_refuses_swapped_or_flat_charges(late, early):
    with pytest.raises(ValueError):
        model.slopes(0.4e-15, late, early, 20e-12)


def test_pump_gain_decks_share_the_detector_deck(monkeypatch):
    decks = captured_decks(monkeypatch, (model,),
                           (lambda: model.net_charge(Corner, 125e6, 20e-12, "charge_late"),
                            lambda: model.charge_slope(Corner, 125e6, 20e-12)))
    circuit = {name: body.split(".control")[0] for name, body in decks.items()}
    assert circuit["charge_late"] == circuit["pump_gain"]
    assert "vlate  late   0      pulse(0 1.8 2.02e-09 100p" in circuit["pump_gain"]
    assert "@vlate[pulse] = [ 0 1.8 1.98e-09 100p" in decks["pump_gain"]
