# ==============================================================================
# test_bandhold.py        band hold margin and search residual
# ==============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bandhold

GHZ = 1e9
MHZ = 1e6


# margin

def test_margin_known_answer():
    # Targets 3.96 to 4.04 GHz inside a range of 3.95 to 4.10 GHz: the low
    # target sits 10 MHz from the lower edge.
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.95 * GHZ, 4.10 * GHZ)])
    assert margin == pytest.approx(10 * MHZ)
    assert target == pytest.approx(3.96 * GHZ)


def test_margin_takes_the_worse_side_either_way():
    low, _ = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.95 * GHZ, 4.20 * GHZ)])
    high, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.80 * GHZ, 4.05 * GHZ)])
    assert low == pytest.approx(10 * MHZ)
    assert high == pytest.approx(10 * MHZ)
    assert target == pytest.approx(4.04 * GHZ)


def test_margin_is_negative_outside_the_usable_range():
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, [(3.99 * GHZ, 4.20 * GHZ)])
    assert margin == pytest.approx(-30 * MHZ)
    assert target == pytest.approx(3.96 * GHZ)


def test_margin_clips_targets_to_the_reference_range():
    # A band at 3.88 GHz is chosen only for 3.90 to 3.92 GHz.
    margin, target = bandhold.hold_margin(3.88 * GHZ, 40 * MHZ, [(3.80 * GHZ, 3.95 * GHZ)])
    assert margin == pytest.approx(30 * MHZ)
    assert target == pytest.approx(3.92 * GHZ)


def test_margin_finds_the_gap_between_two_ranges():
    ranges = [(3.90 * GHZ, 3.99 * GHZ), (4.01 * GHZ, 4.10 * GHZ)]
    margin, target = bandhold.hold_margin(4.00 * GHZ, 40 * MHZ, ranges)
    assert margin == pytest.approx(-10 * MHZ)
    assert target == pytest.approx(4.00 * GHZ)


@pytest.mark.parametrize("calibrated, residual, usable", [
    (None, 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    ("fast", 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, float("nan"), [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, -1 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
    (4.0 * GHZ, 40 * MHZ, []),
    (4.0 * GHZ, 40 * MHZ, [(4.1 * GHZ, 3.9 * GHZ)]),
    (4.0 * GHZ, 40 * MHZ, [(3.9 * GHZ,)]),
    (4.0 * GHZ, 40 * MHZ, None),
    (4.3 * GHZ, 40 * MHZ, [(3.9 * GHZ, 4.1 * GHZ)]),
])
def test_margin_rejects_bad_input(calibrated, residual, usable):
    with pytest.raises(ValueError):
        bandhold.hold_margin(calibrated, residual, usable)


# residual

def test_residual_known_answer():
    # The 66 MHz step spans 4.10 GHz and the others are 55 to 60 MHz.
    table = {4: 4.146 * GHZ, 5: 4.080 * GHZ, 6: 4.020 * GHZ, 7: 3.960 * GHZ, 8: 3.905 * GHZ,
             9: 3.850 * GHZ}
    residual = bandhold.search_residual(table, count=16 * MHZ)
    assert residual == pytest.approx(33 * MHZ + 16 * MHZ)


def test_residual_ignores_steps_outside_the_target_range():
    table = {3: 4.30 * GHZ, 4: 4.12 * GHZ, 5: 4.06 * GHZ, 6: 3.99 * GHZ, 7: 3.89 * GHZ,
             8: 3.70 * GHZ}
    assert bandhold.search_residual(table, count=0) == pytest.approx(50 * MHZ)
    table[4], table[5] = 4.15 * GHZ, 4.05 * GHZ
    assert bandhold.search_residual(table, count=0) == pytest.approx(50 * MHZ)


@pytest.mark.parametrize("table", [
    {},
    {8: 4.0 * GHZ},
    {6: 4.2 * GHZ, 8: 3.8 * GHZ},
    {6: 4.2 * GHZ, 7: 4.3 * GHZ, 8: 3.8 * GHZ},
    {6: 4.05 * GHZ, 7: 3.8 * GHZ},
    {6: 4.2 * GHZ, 7: "low"},
    [4.2 * GHZ, 3.8 * GHZ],
])
def test_residual_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        bandhold.search_residual(table)


# tuning curve

def test_curve_gain_and_usable_range():
    # f = 4 GHz + 0.5 GHz/V * (v - 0.9) - 0.4 GHz/V^2 * (v - 0.9)^2, gain
    # 0.5 - 0.8 (v - 0.9) GHz/V, which falls to 0.3 GHz/V at 1.15 V.
    volts = [0.4, 0.625, 0.9, 1.075, 1.3]
    points = {v: 4e9 + 0.5e9 * (v - 0.9) - 0.4e9 * (v - 0.9) ** 2 for v in volts}
    curve = bandhold.Curve(points)
    assert curve.gain(0.9) == pytest.approx(0.5e9, rel=1e-3)
    assert curve.gain(1.2) == pytest.approx(0.26e9, rel=1e-2)
    ranges = curve.usable(0.3e9, 5e9)
    assert len(ranges) == 1
    assert ranges[0][0] == pytest.approx(0.4, abs=1e-3)
    assert ranges[0][1] == pytest.approx(1.15, abs=2e-3)
    assert curve.control(4.0e9) == pytest.approx(0.9, abs=1e-3)


def test_curve_rejects_falling_or_short_sweeps():
    with pytest.raises(ValueError):
        bandhold.Curve({0.4: 4.1e9, 0.6: 4.0e9, 0.9: 3.9e9, 1.1: 3.8e9, 1.3: 3.7e9})
    with pytest.raises(ValueError):
        bandhold.Curve({0.4: 3.9e9, 0.9: 4.0e9, 1.3: 4.1e9})


def test_bands_in_range_widens_by_the_residual():
    freqs = {6: 4.16e9, 7: 4.14e9, 8: 4.0e9, 9: 3.86e9, 10: 3.84e9}
    assert bandhold.bands_in_range(freqs, 50e6) == [7, 8, 9]


# operating point

def test_node_state_keeps_circuit_nodes(tmp_path):
    (tmp_path / "nodes.txt").write_text(
        "vbp = 3.968000e-01\n"
        "xbias.nbias = 8.427690e-01\n"
        "xbias.pbias = 3.979610e-01\n"
        "m.xbias.xmn1.msky130_fd_pr__nfet_01v8#body = 1.0e-11\n"
        "vdd#branch = -1.45e-02\n"
        "\n"
        "xvco.tail = 1.0605\n")
    state = bandhold.node_state(tmp_path)
    assert state == {"vbp": 0.3968, "xbias.nbias": 0.842769, "xbias.pbias": 0.397961,
                     "xvco.tail": 1.0605}
    assert bandhold.bias_line(state) == ("v(xbias.nbias)=0.84277 v(xbias.pbias)=0.39796 "
                                         "v(vbp)=0.3968")


@pytest.mark.parametrize("text", [
    "vbp = 0.4\nxbias.nbias = 0.84\n",
    "vbp = 0.4\nxbias.nbias = 0.84\nxbias.pbias = low\n",
    "vbp = 0.4\nxbias.nbias = nan\nxbias.pbias = 0.4\n",
    "vbp 0.4\nxbias.nbias = 0.84\nxbias.pbias = 0.4\n",
])
def test_node_state_rejects_garbled_files(tmp_path, text):
    (tmp_path / "nodes.txt").write_text(text)
    with pytest.raises(SystemExit):
        bandhold.node_state(tmp_path)


def test_node_state_needs_its_file(tmp_path):
    with pytest.raises(SystemExit):
        bandhold.node_state(tmp_path)


def test_band_state_sets_the_switch_nodes():
    # Band 0110: switches 1 and 2 on, their nodes low; 0 and 3 off, at vdd.
    state = {f"xvco.{name}{bit}": 0.5 for name in ("bandb", "sbp", "sbn") for bit in range(4)}
    state |= {f"xvco.xrb{bit}{side}.rb": 0.5 for bit in range(4) for side in "pn"}
    state |= {"xvco.tail": 1.06, "xvco.xrvpl.rb": 0.78}
    banded = bandhold.with_band(state, 6, 1.8)
    for bit, level in ((0, 1.8), (1, 0.0), (2, 0.0), (3, 1.8)):
        assert banded[f"xvco.bandb{bit}"] == level
        assert banded[f"xvco.sbp{bit}"] == banded[f"xvco.sbn{bit}"] == level
        assert banded[f"xvco.xrb{bit}p.rb"] == banded[f"xvco.xrb{bit}n.rb"] == level
    assert banded["xvco.tail"] == 1.06 and banded["xvco.xrvpl.rb"] == 0.78
    assert state["xvco.bandb1"] == 0.5


def test_sweep_deck_takes_one_band():
    condition = bandhold.Condition(27, 1.8)
    condition.bias, condition.state = "v(vbp)=0.5", {"xvco.sbp1": 0.9}
    deck = bandhold.sweep_deck(condition, [(6, 0.4), (6, 0.9)])
    assert "v(xvco.sbp1)=0" in deck and deck.count("\ntran ") == 2
    with pytest.raises(ValueError):
        bandhold.sweep_deck(condition, [(6, 0.4), (7, 0.4)])


def test_oscillator_stands_in_for_the_divide_by_16s():
    deck = bandhold.oscillator(1.8)
    assert "ducq4_div16" not in deck
    loads = [line.split() for line in deck.splitlines() if line.startswith("cdiv")]
    assert sorted(fields[1] for fields in loads) == ["outdm", "outfb"]
    assert all(fields[2:] == ["0", "5.7f"] for fields in loads)


def test_nodeset_leaves_out_driven_nodes():
    state = {f"n{k:02d}": k / 10 for k in range(10)} | {"vdd": 1.8, "vctrl": 0.9, "band2": 1.8}
    lines = bandhold.nodeset_lines(state)
    assert len(lines) == 2 and all(line.startswith(".nodeset ") for line in lines)
    text = " ".join(lines)
    assert "v(n09)=0.9" in text and "v(n00)=0" in text
    assert "vdd" not in text and "vctrl" not in text and "band2" not in text
    assert bandhold.nodeset_lines(None) == []


# midpoints

def test_between_adds_the_anchor_bend():
    # Mean of 4.00 and 4.02 GHz is 4.01; the anchor sits 1 MHz above its own mean.
    anchor = {"vmid": (3.90e9, 3.911e9, 3.92e9), 0.4: (3.80e9, 3.81e9, 3.82e9)}
    result = bandhold.between({"vmid": 4.00e9, 0.4: 3.9e9}, {"vmid": 4.02e9, 0.4: 3.92e9}, anchor)
    assert result["vmid"] == pytest.approx(4.011e9)
    assert result[0.4] == pytest.approx(3.91e9)


def test_between_weights_the_sides_in_order():
    # At 27 C the share of -40 C is 98/165; swapping the sides must move the result.
    share = 98 / 165
    anchor = {"vmid": (0.0, 0.0, 0.0)}
    low, high = {"vmid": 3.9e9}, {"vmid": 4.065e9}
    forward = bandhold.between(low, high, anchor, share)["vmid"]
    backward = bandhold.between(high, low, anchor, share)["vmid"]
    assert forward == pytest.approx(3.9e9 + 0.165e9 * 67 / 165)
    assert backward == pytest.approx(3.9e9 + 0.165e9 * 98 / 165)


@pytest.mark.parametrize("low, high, anchor, share", [
    ({"vmid": 4e9}, {"vmid": 4e9}, {}, 0.5),
    ({"vmid": 4e9}, {}, {"vmid": (1.0, 1.0, 1.0)}, 0.5),
    ({"vmid": 4e9}, {"vmid": float("nan")}, {"vmid": (1.0, 1.0, 1.0)}, 0.5),
    ({"vmid": 4e9}, {"vmid": 4e9}, {"vmid": (1.0, 1.0)}, 0.5),
    ({"vmid": 4e9}, {"vmid": 4e9}, {"vmid": (1.0, 1.0, 1.0)}, 1.5),
    ({"vmid": 4e9}, {"vmid": 4e9}, None, 0.5),
])
def test_between_rejects_bad_input(low, high, anchor, share):
    with pytest.raises(ValueError):
        bandhold.between(low, high, anchor, share)


# band prediction

def tank(band, v, coil=0.75e-9):
    """An LC tank: each band adds 10 fF, the varactor 0.1 pF per volt above 0.4 V."""
    capacitance = 1.9e-12 + 10e-15 * band + 0.1e-12 * (v - 0.4) ** 1.5
    return 1 / (2 * np.pi * np.sqrt(coil * capacitance))


def tank_curve(band):
    return {v: tank(band, v) for v in (0.4, 0.625, 1.075, 1.3)} | {"vmid": tank(band, 0.9)}


@pytest.mark.parametrize("references", [(4,), (4, 9), (9, 4), (2, 3)])
def test_prediction_is_exact_for_a_tank(references):
    refs = {tank(band, 0.9): tank_curve(band) for band in references}
    predicted = bandhold.predict_curve(tank(6, 0.9), refs)
    for key, freq in tank_curve(6).items():
        assert predicted[key] == pytest.approx(freq, rel=1e-9)


def test_prediction_interpolates_between_references():
    # Rises of 1/f^2 (f in GHz) of 0.010 and 0.020 at x = 1/16 and 1/15 give
    # 0.015 halfway between.
    x_low, x_high = 1 / 16, 1 / 15
    ghz = lambda x: x ** -0.5 * 1e9
    refs = {ghz(x_low): {"vmid": ghz(x_low), 0.4: ghz(x_low + 0.010)},
            ghz(x_high): {"vmid": ghz(x_high), 0.4: ghz(x_high + 0.020)}}
    x = (x_low + x_high) / 2
    predicted = bandhold.predict_curve(x ** -0.5 * 1e9, refs)
    assert predicted[0.4] == pytest.approx((x + 0.015) ** -0.5 * 1e9, rel=1e-12)
    assert predicted["vmid"] == pytest.approx(x ** -0.5 * 1e9, rel=1e-12)


@pytest.mark.parametrize("vmid, references", [
    (4e9, {}),
    (4e9, None),
    (float("nan"), {4.1e9: {"vmid": 4.1e9}}),
    (4e9, {4.1e9: {"vmid": 4.1e9}, 4.1e9 + 1: {"vmid": 4.1e9}}),
    (4e9, {4.1e9: {"vmid": 4.1e9, 0.4: 4.0e9}, 3.9e9: {"vmid": 3.9e9}}),
    (4e9, {4.1e9: {"vmid": 4.1e9, 0.4: "low"}}),
])
def test_prediction_rejects_bad_input(vmid, references):
    with pytest.raises(ValueError):
        bandhold.predict_curve(vmid, references)


# search over a synthetic oscillator

def synthetic(monkeypatch, peak, weak=None, short=0.06):
    """Nine conditions of an LC oscillator whose varactor gain peaks at vctrl = peak.

    Each band adds 63 fF to 2.11 pF on 0.75 nH, about 60 MHz a band at 4 GHz.
    Heat and supply take 0.1 fF/K and 82 fF/V off, and the varactor up to
    0.53 pF times a cubic in vctrl, except that the weak band's varactor swing
    is short by the given share. Capacitance is linear in temperature and
    supply, so every midpoint is exact.
    """
    conditions = [bandhold.Condition(temp, vdd) for temp in bandhold.TEMPS
                  for vdd in bandhold.SUPPLIES]
    for condition in conditions:
        condition.loop = bandhold.Loop(1.0, np.array([1.0, 2.0]), np.array([1.0, 1.0]),
                                       250e6, 2e9)

    def freq(condition, band, v):
        x = v - peak
        swing = 1 - short if band == weak else 1.0
        capacitance = (2.11e-12 + 63e-15 * (band - 8) - 0.1e-15 * (condition.temp - 27)
                       - 82e-15 * (condition.vdd - 1.8) - swing * 0.53e-12 * (x - x ** 3 / 1.47))
        return 1 / (2 * np.pi * np.sqrt(0.75e-9 * capacitance))

    def measure(self, corner, points, run):
        for band, vctrl in points:
            self.points[(band, round(vctrl, 4))] = freq(self, band, vctrl)
        corner.points += len(points)

    monkeypatch.setattr(bandhold.Condition, "measure", measure)
    return conditions, freq


def full_search(conditions, freq, residual):
    """Least margin over every band, condition and target, from the model itself."""
    worst = None
    for calibrate in conditions:
        row = {band: freq(calibrate, band, calibrate.vmid) for band in range(bandhold.BANDS)}
        for band in bandhold.bands_in_range(row, residual):
            for run in conditions:
                curve = bandhold.Curve({v: freq(run, band, v) for v in run.grid()})
                usable = [(f1, f2) for _, _, f1, f2 in curve.usable(250e6, 2e9)]
                margin, target = bandhold.hold_margin(row[band], residual, usable)
                if worst is None or margin < worst[0]:
                    worst = (margin, target, band, run)
    return worst


# The weak bands' margins are predicted 9.2 MHz high for band 0101, outside
# the swept bands 0110 and 1001, and 3.2 MHz high for band 1100, between 1010
# and 1101, inside the two allowances.
@pytest.mark.parametrize("peak, side, weak, short", [
    (1.1, "low", None, 0), (0.6, "high", None, 0), (1.1, "low", 5, 0.06), (0.6, "high", 12, 0.03)])
def test_screen_finds_the_least_margin_on_either_side(monkeypatch, peak, side, weak, short):
    conditions, freq = synthetic(monkeypatch, peak, weak, short)
    corner = SimpleNamespace(points=0)
    own = next(c for c in conditions if c.temp == 27 and c.vdd == 1.8)
    residual = bandhold.own_table(corner, own)
    freqs = own.vmid_freqs()
    step = 0.8 * min(freqs[c] - freqs[c + 1] for c in freqs if c + 1 in freqs)

    survey = bandhold.Survey(conditions, own, residual)
    bandhold.close_bands(corner, survey, step)
    bandhold.sweep_sides(corner, survey)
    exact, rows, allowance = bandhold.screen(corner, survey)
    (run, band), (margin, target, _, ranges) = min(exact.items(), key=lambda item: item[1][0])

    expected, expected_target, expected_band, expected_run = full_search(conditions, freq,
                                                                         residual)
    assert margin == pytest.approx(expected, abs=1e3)
    assert target == pytest.approx(expected_target, abs=1e3)
    assert (band, run) == (expected_band, expected_run)
    assert weak is None or band == weak
    low_edge, high_edge = ranges[0][2], ranges[-1][3]
    sides = {"low": target - low_edge, "high": high_edge - target}
    assert sides[side] == pytest.approx(margin, abs=1e3)
    assert sides["high" if side == "low" else "low"] > margin + 1e6
    assert corner.points < 5 * len(conditions) * len(survey.runset)


def test_screen_stops_on_a_band_with_no_usable_control(monkeypatch):
    conditions, _ = synthetic(monkeypatch, 0.85)
    corner = SimpleNamespace(points=0)
    own = next(c for c in conditions if c.temp == 27 and c.vdd == 1.8)
    residual = bandhold.own_table(corner, own)
    survey = bandhold.Survey(conditions, own, residual)
    bandhold.close_bands(corner, survey, 40e6)
    bandhold.sweep_sides(corner, survey)
    hot = next(c for c in conditions if c.temp == 125 and c.vdd == 1.71)
    hot.loop = bandhold.Loop(1.0, np.array([1.0, 2.0]), np.array([1.0, 1.0]), 1.9e9, 2e9)
    with pytest.raises(SystemExit):
        bandhold.screen(corner, survey)
