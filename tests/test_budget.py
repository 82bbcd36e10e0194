# ==============================================================================
# test_budget.py        known-answer tests of the mismatch budget
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from budget import (PERIOD, PHASES, Device, edges, extracted_devices, figures_of, kit_mismatch,
                    match, root_sum_square, sigmas, stage_labels, supply_loads)

SUPPLY = 1.8
STEP   = 0.5e-12
EDGE   = 30e-12


def square(time, rise, duty):
    """Clock of linear edges rising at rise plus whole periods."""
    wave = np.zeros_like(time)
    for k in range(-1, int(time[-1] / PERIOD) + 2):
        start = rise + k * PERIOD
        wave += np.clip((time - start) / EDGE + 0.5, 0, 1)
        wave -= np.clip((time - start - duty * PERIOD) / EDGE + 0.5, 0, 1)
    return SUPPLY * wave


def phases(rises, duties):
    time = np.arange(0, 4e-9, STEP)
    return time, {name: square(time, rise, duty) for name, rise, duty in zip(PHASES, rises, duties)}


# edges, spacing and duty

def test_spacing_and_duty_of_known_phases():
    rises = [100e-12, 226e-12, 350e-12, 470e-12]
    time, waves = phases(rises, [0.5, 0.48, 0.5, 0.53])
    spacing, duty = figures_of(edges(time, waves, SUPPLY))
    assert spacing["clk_i>clk_q"] == pytest.approx(126e-12, abs=0.05e-12)
    assert spacing["clk_q>clk_ib"] == pytest.approx(124e-12, abs=0.05e-12)
    assert spacing["clk_ib>clk_qb"] == pytest.approx(120e-12, abs=0.05e-12)
    assert spacing["clk_qb>clk_i"] == pytest.approx(130e-12, abs=0.05e-12)
    assert duty["clk_q"] == pytest.approx(0.48, abs=1e-4)
    assert duty["clk_qb"] == pytest.approx(0.53, abs=1e-4)


def test_shift_of_one_edge_is_read_on_that_edge_alone():
    rises = [100e-12, 225e-12, 350e-12, 475e-12]
    time, waves = phases(rises, [0.5] * 4)
    base = edges(time, waves, SUPPLY)
    time, waves = phases([100e-12, 227e-12, 350e-12, 475e-12], [0.5, 0.5 - 2e-12 / PERIOD, 0.5, 0.5])
    moved = edges(time, waves, SUPPLY)
    assert moved["clk_q.rise"] - base["clk_q.rise"] == pytest.approx(2e-12, abs=0.05e-12)
    assert moved["clk_q.fall"] - base["clk_q.fall"] == pytest.approx(0, abs=0.05e-12)
    assert moved["clk_i.rise"] - base["clk_i.rise"] == pytest.approx(0, abs=0.05e-12)


def test_still_phase_fails():
    time, waves = phases([100e-12, 225e-12, 350e-12, 475e-12], [0.5] * 4)
    waves["clk_ib"] = np.full_like(time, 0.3)
    with pytest.raises(ValueError, match="clk_ib"):
        edges(time, waves, SUPPLY)


def test_root_sum_square():
    assert root_sum_square([3e-12, -4e-12]) == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        root_sum_square([])
    with pytest.raises(ValueError):
        root_sum_square([1.0, float("nan")])


# mismatch of the kit

FETS = """\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.5/w+1)}
.model nshort_model.1 nmos
.ends
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8*2+sw_mm_vth0_sky130_fd_pr__pfet_01v8*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pshort_model.1 pmos
.ends
"""
SLOPES = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4e-03 ;\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6e-03 ;\n"
OXIDE  = "+ sky130_fd_pr__nfet_01v8__toxe_slope = 0.002\n+ sky130_fd_pr__pfet_01v8__toxe_slope = 0.003\n"


def kit(tmp_path, fets=FETS, slopes=SLOPES, oxide=OXIDE, models=("nfet_01v8", "pfet_01v8")):
    paths = []
    for name, text in (("fets", fets), ("slopes", slopes), ("oxide", oxide)):
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    return kit_mismatch(*paths, models=models)


def test_kit_mismatch_and_sigmas(tmp_path):
    mismatch = kit(tmp_path)
    # four fingers of 1 um: the geometry term takes the finger's width
    nfet = Device("x1", "nfet", "d", "g", "s", "b", 4.0, 1.0, 4)
    pfet = Device("x2", "pfet", "d", "g", "s", "b", 1.0, 0.25, 1)
    assert sigmas(nfet, mismatch) == pytest.approx((0.002 * 1.5, 0.001))
    assert sigmas(pfet, mismatch) == pytest.approx((0.012, 0.006))


LOW = """\
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {swx_vth*(0.1/w+1)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nlowvt_model.1 nmos
.ends
"""


def test_low_threshold_device_takes_its_own_mismatch(tmp_path):
    files = dict(fets=FETS + LOW,
                 slopes=SLOPES + "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 8e-03 ;\n",
                 oxide=OXIDE + "+ sky130_fd_pr__nfet_01v8_lvt__toxe_slope = 0.004\n")
    mismatch = kit(tmp_path, **files, models=("nfet_01v8", "nfet_01v8_lvt"))
    standard = Device("x1", "nfet", "d", "g", "s", "b", 4.0, 1.0, 4)
    low = Device("x2", "nfet", "d", "g", "s", "b", 4.0, 1.0, 4, "_lvt")
    assert low.model == "nfet_01v8_lvt"
    # no geometry factor on the lvt mismatch term, twice the constant
    assert sigmas(low, mismatch) == pytest.approx((0.004, 0.002))
    assert sigmas(standard, mismatch) == pytest.approx((0.002 * 1.5, 0.001))
    with pytest.raises(ValueError, match="pfet_01v8_lvt"):
        kit(tmp_path, **files, models=("pfet_01v8_lvt",))


def test_extraction_reads_low_threshold_devices():
    text = (".subckt ducq4_quad vdd vss in out\n"
            "X1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 M=2 mult=2\n"
            "X2 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 M=2 mult=2\n"
            ".ends\n")
    devices = extracted_devices(text)
    assert [(device.name, device.model, device.width) for device in devices] == [("X1", "nfet_01v8_lvt", 6.0)]


def test_kit_without_mismatch_value_fails(tmp_path):
    with pytest.raises(ValueError, match="sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        kit(tmp_path, slopes=SLOPES.splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="toxe"):
        kit(tmp_path, oxide=OXIDE.splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="pfet"):
        kit(tmp_path, fets=FETS.split(".subckt  sky130_fd_pr__pfet")[0])


# extraction against schematic

EXTRACTED = """\
.subckt ducq4_quad vdd vss in out
X7 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 M=2 mult=2
X3 vdd mid out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 M=4 mult=4
X9 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 M=2 mult=2
X2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 M=4 mult=4
C1 mid vss 1f
.ends
"""


def schematic():
    return [Device("xbuf.xn1", "nfet", "xbuf.mid", "in", "vss", "vss", 2.0, 0.15, 1),
            Device("xbuf.xp1", "pfet", "xbuf.mid", "in", "vdd", "vdd", 4.0, 0.15, 1),
            Device("xbuf.xn2", "nfet", "out", "xbuf.mid", "vss", "vss", 4.0, 0.15, 1),
            Device("xbuf.xp2", "pfet", "out", "xbuf.mid", "vdd", "vdd", 8.0, 0.15, 1)]


def test_extraction_matches_schematic_by_connection():
    devices = extracted_devices(EXTRACTED)
    assert [device.width for device in devices] == [2.0, 8.0, 4.0, 4.0]
    pairs = match(devices, schematic(), named=("vdd", "vss", "in", "out"))
    assert pairs == {"X7": "xbuf.xn1", "X2": "xbuf.xp1", "X9": "xbuf.xn2", "X3": "xbuf.xp2"}


def test_missing_device_fails():
    devices = [device for device in extracted_devices(EXTRACTED) if device.name != "X9"]
    with pytest.raises(ValueError):
        match(devices, schematic(), named=("vdd", "vss", "in", "out"))


def test_netlist_without_the_group_fails():
    with pytest.raises(ValueError, match="ducq4_quad"):
        extracted_devices(".subckt other a b\n.ends\n")


def test_stage_labels_take_the_first_line_of_each_block():
    text = ("* ====\n* cell.spice  banner\n* ====\n\n"
            "* input stage\n* The tail carries more.\nxmt t b vss vss n\n\n"
            "* output driver, sized for the load\nxn3 out z vss vss n\n")
    assert stage_labels(text) == {"xmt": "input stage", "xn3": "output driver"}


def test_supply_loads_are_the_resistors_on_vdd():
    text = (".subckt ducq4_quad vdd vss a\n"
            "X1 vdd ap vss sky130_fd_pr__res_high_po_0p69 l=2.6\n"
            "X2 an vdd vss sky130_fd_pr__res_high_po_0p69 l=2.6\n"
            "X3 ap x vss sky130_fd_pr__res_high_po_0p35 l=4\n"
            "X4 ap vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            ".ends\n")
    assert supply_loads(text) == {"X1": "ap", "X2": "an"}
