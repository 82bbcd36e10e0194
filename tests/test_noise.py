# ==============================================================================
# test_noise.py        jitter integration, loop shaping and ISF extraction
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise

PERIOD = 250e-12
KICKS  = 3e-9 + 2e-9 * np.arange(10) + np.linspace(0, PERIOD, 10, endpoint=False)
FREQS  = np.geomspace(10e3, 1e9, 801)


def crossing_train(kicks, delays, stop=25e-9, settle=0.1e-12, tau=0.6e-9, sign=1):
    """Zero crossings of a starting oscillator with a drift, a small offset
    between edges, and after each kick a delay (times sign) plus a decaying
    term that does not change sign with the kick."""
    nominal = PERIOD + np.arange(int(stop / (PERIOD / 2))) * PERIOD / 2
    rising = (np.arange(nominal.size) % 2 == 0).astype(float)
    times = nominal + 3e-12 * (1 - np.exp(-nominal / 8e-9)) + 2e-15 * (rising - 0.5)
    for kick, delay in zip(kicks, delays):
        after = nominal > kick
        times[after] += sign * delay + settle * np.exp(-(nominal[after] - kick) / tau)
    return times, rising


def train_pair(kicks, delays, **options):
    plus, rising = crossing_train(kicks, delays, **options)
    minus, _ = crossing_train(kicks, delays, sign=-1, **options)
    return plus, minus, rising

# ------------------------------------------------------------------------------
# Jitter integration
# ------------------------------------------------------------------------------

def test_flat_floor_gives_hand_figure():
    # -100 dBc/Hz over 62.4 MHz: sigma = sqrt(2e-10 * 62.4e6) = 0.1117 rad,
    # 4.445 ps at 4 GHz
    figure = noise.jitter([100e3, 62.5e6], [-100, -100])
    assert figure == pytest.approx(4.445e-12, rel=1e-3)
    assert noise.jitter([100e3, 62.5e6], [-97, -97]) == pytest.approx(figure * np.sqrt(2), rel=1e-2)


def test_sloped_spectrum_is_integrated_exactly():
    # L = 1e-8 (1 MHz / f)^2 integrates to 1e-8 1e12 (1/100k - 1/62.5M)
    freqs = np.array([10e3, 1e6, 1e9])
    level = -80 - 20 * np.log10(freqs / 1e6)
    area = 1e-8 * 1e12 * (1 / 100e3 - 1 / 62.5e6)
    expected = np.sqrt(2 * area) / (2 * np.pi * 4e9)
    assert noise.jitter(freqs, level) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("freqs, level", [
    ([200e3, 62.5e6], [-100, -100]),
    ([100e3, 60e6], [-100, -100]),
    ([62.5e6, 100e3], [-100, -100]),
    ([100e3, 62.5e6], [-100, float("nan")]),
    ([100e3, 62.5e6], [-100]),
    ([100e3, 62.5e6], ["a", "b"]),
])
def test_jitter_rejects_garbled_spectrum(freqs, level):
    with pytest.raises(ValueError):
        noise.jitter(freqs, level)

# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_first_order_loop_shaping():
    # G = fc / (j f): |H|^2 = N^2 / (1 + (f/fc)^2), |E|^2 = (f/fc)^2 / (1 + (f/fc)^2)
    crossover = 3e6
    gain = crossover / (1j * FREQS)
    to_output, high_pass = noise.closed_loop(gain, 32)
    ratio = FREQS / crossover
    assert np.abs(to_output) ** 2 == pytest.approx(32 ** 2 / (1 + ratio ** 2), rel=1e-9)
    assert np.abs(high_pass) ** 2 == pytest.approx(ratio ** 2 / (1 + ratio ** 2), rel=1e-9)
    assert np.angle(high_pass[0]) == pytest.approx(np.pi / 2, abs=0.01)


def test_gain_interpolation_keeps_phase():
    gain = 3e6 / (1j * FREQS) * np.exp(-2j * np.pi * FREQS * 4e-9)
    grid = np.geomspace(100e3, 62.5e6, 37)
    expected = 3e6 / (1j * grid) * np.exp(-2j * np.pi * grid * 4e-9)
    assert noise.gain_on_grid(FREQS, gain, grid) == pytest.approx(expected, rel=1e-3)


def test_shaping_rejects_garbled_gain():
    with pytest.raises(ValueError):
        noise.closed_loop([1.0, np.nan])
    with pytest.raises(ValueError):
        noise.on_grid([1e3, 1e4], [1e-20, -1e-20], np.array([2e3]))
    with pytest.raises(ValueError):
        noise.on_grid([1e6, 1e7], [1e-20, 1e-20], np.array([1e5]))

# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def test_phase_steps_recover_known_delays():
    delays = np.random.default_rng(7).uniform(-0.3e-12, 0.3e-12, KICKS.size)
    plus, minus, _ = train_pair(KICKS, delays)
    found, tau, residual = noise.phase_steps(plus, minus, KICKS)
    assert found == pytest.approx(delays, abs=1e-16)


def test_phase_steps_fit_the_recovery():
    # A recovery that flips with the kick, as a linear one does
    delays = np.random.default_rng(9).uniform(-0.3e-12, 0.3e-12, KICKS.size)
    plus, rising = crossing_train(KICKS, delays, settle=0)
    minus, _ = crossing_train(KICKS, delays, settle=0, sign=-1)
    tail = [np.where(plus > k, 0.3 * d * np.exp(-(plus - k) / 0.6e-9), 0) for k, d in zip(KICKS, delays)]
    found, tau, _ = noise.phase_steps(plus + sum(tail), minus - sum(tail), KICKS)
    assert found == pytest.approx(delays, abs=1e-15)
    assert tau == pytest.approx(0.6e-9, abs=0.05e-9)


def test_advancing_kick_gives_positive_isf():
    # A kick a quarter cycle after a rising crossing that advances the phase
    # by 1 mrad: Gamma = 1e-3 q_max / q, at phase pi/2.
    kicks = np.array([3e-9 + PERIOD / 4, 7e-9 + PERIOD / 4])
    delays = -1e-3 / (2 * np.pi) * PERIOD * np.array([1.0, -2.0])
    plus, minus, rising = train_pair(kicks, delays, stop=11e-9)
    phases, values, _ = noise.isf_samples(plus, minus, rising, kicks, [5e-15, 5e-15], 1e-12)
    assert phases == pytest.approx([np.pi / 2, np.pi / 2], abs=0.05)
    assert values == pytest.approx([0.2, -0.4], rel=0.02)


def test_isf_rejects_garbled_train():
    plus, minus, rising = train_pair(KICKS, np.zeros(KICKS.size))
    with pytest.raises(ValueError):
        noise.phase_steps(plus, minus, KICKS + 30e-9)
    with pytest.raises(ValueError):
        noise.phase_steps(plus[::-1], minus, KICKS)
    with pytest.raises(ValueError):
        noise.phase_steps(plus, minus[:-1], KICKS)
    with pytest.raises(ValueError):
        noise.phase_steps(plus, minus + PERIOD / 2, KICKS)
    with pytest.raises(ValueError):
        noise.isf_samples(plus, minus, rising, KICKS, np.zeros(KICKS.size), 1e-12)
    with pytest.raises(ValueError):
        noise.half_cycles(np.linspace(0, 1e-9, 100), np.ones(100))


def test_kick_schedule_spreads_phases_with_a_period_error():
    starts, charges = noise.kick_times(250e-12)
    for period in (250e-12, 251e-12, 248e-12):
        phases = 2 * np.pi * (((starts - starts[0]) / period) % 1.0)
        assert noise.largest_gap(phases[:noise.KICKS]) < 2 * np.pi / 5
    assert noise.largest_gap([0.0, 1.0, 4.0]) == pytest.approx(3.0)
    assert noise.largest_gap([4.0, 0.0, 1.0]) == pytest.approx(3.0)
    assert np.count_nonzero(charges == 2 * charges.min()) == noise.SCALED_KICKS


def test_fourier_fit_and_worst_deviation_in_both_orders():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    isf, residual = noise.fourier_fit(phases, -np.sin(phases) + 0.1)
    assert residual < 1e-12
    assert isf(np.array([np.pi / 2]))[0] == pytest.approx(-0.9)
    checks = np.array([0.0, np.pi])
    assert noise.worst_deviation(isf, checks, [0.1, 0.4]) == pytest.approx(0.3 / 1.1)
    assert noise.worst_deviation(isf, checks[::-1], [0.4, 0.1]) == pytest.approx(0.3 / 1.1)


def test_white_noise_through_unit_rms_isf():
    # Gamma = sqrt(2) sin x has rms 1 and no mean: L = S / (8 pi^2 q^2 f^2)
    x = 2 * np.pi * np.arange(12) / 12
    offsets = np.array([1e5, 1e6])
    white = np.full(12, 1e-22)
    level = noise.oscillator_ssb(np.sqrt(2) * np.sin(x), np.ones(12), white,
                                 np.zeros((12, 2)), offsets, 1e-12)
    assert level == pytest.approx(1e-22 / (8 * np.pi ** 2 * 1e-24 * offsets ** 2))


def test_low_frequency_noise_follows_isf_mean_and_sign():
    # A steered source whose sign alternates against a constant ISF cancels;
    # with one sign it gives (Gamma_dc)^2 S / (8 pi^2 q^2 f^2).
    offsets = np.array([1e5, 1e6])
    low = np.full((12, 2), 4e-18)
    steered = np.where(np.arange(12) < 6, 1.0, -1.0)
    cancelled = noise.oscillator_ssb(np.full(12, 0.5), steered, np.zeros(12), low, offsets, 1e-12)
    assert cancelled == pytest.approx([0, 0], abs=1e-30)
    level = noise.oscillator_ssb(np.full(12, 0.5), np.ones(12), np.zeros(12), low, offsets, 1e-12)
    assert level == pytest.approx(0.25 * 4e-18 / (8 * np.pi ** 2 * 1e-24 * offsets ** 2))


def test_oscillator_ssb_rejects_bad_density():
    with pytest.raises(ValueError):
        noise.oscillator_ssb(np.ones(12), np.ones(12), -np.ones(12), np.zeros((12, 2)),
                             [1e5, 1e6], 1e-12)
    with pytest.raises(ValueError):
        noise.oscillator_ssb(np.ones(12), np.ones(12), np.ones(12), np.zeros((11, 2)),
                             [1e5, 1e6], 1e-12)

# ------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.xvco.xmtail.msky130_fd_pr__pfet_01v8\tvoltage-density
\t3\tonoise_r.xcoil.rhalfp\tvoltage-density
Values:
 0\t1.0e5
\t3e-11
\t2e-11
\t1e-11
 1\t1.0e6
\t2e-11
\t1e-11
\t1e-11
"""


def test_raw_file_gives_device_densities(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path, points=2)
    assert vectors["frequency"] == pytest.approx([1e5, 1e6])
    devices = noise.device_noise(vectors)
    assert devices["xvco.xmtail"] == pytest.approx([4e-22, 1e-22])
    assert devices["xcoil.rhalfp"] == pytest.approx([1e-22, 1e-22])
    assert noise.group_of("xvco.xmtail") == "tail"
    assert noise.group_of("xcoil.rhalfp") == "tank"


def test_raw_file_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "none.raw")
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t1e-11\n\t1e-11\n", "\t1e-11\n"))
    with pytest.raises(ValueError):
        noise.read_raw(path)
    path.write_text(RAW)
    with pytest.raises(ValueError):
        noise.read_raw(path, points=3)


@pytest.mark.parametrize("name, value", [
    ("onoise.m.xvco.xmtail.msky130_fd_pr__pfet_01v8", np.nan),
    ("onoise.m.xhold.xmn.msky130_fd_pr__nfet_g5v0d10v5", 1e-11),
    ("onoise.d.xvco.d1", 1e-11),
])
def test_device_noise_rejects_bad_contributions(name, value):
    with pytest.raises(ValueError):
        noise.device_noise({"frequency": np.array([1e5]), name: np.array([value])})


def test_unknown_device_has_no_group():
    with pytest.raises(ValueError):
        noise.group_of("xquad.xdiv.xm1")

# ------------------------------------------------------------------------------
# Dividers and buffers
# ------------------------------------------------------------------------------

def ramp_train(rise=10e9, fall=25e9, low=0.2, high=1.6, period=500e-12, step=0.5e-12):
    """Trapezoid with unequal edge slopes, in V/s, starting low."""
    time = np.arange(0, 4 * period, step)
    phase = time % period
    rising = low + rise * phase
    falling = high - fall * (phase - period / 2)
    value = np.clip(np.where(phase < period / 2, rising, falling), low, high)
    return time, value


def test_edge_slopes_tell_the_edges_apart():
    time, value = ramp_train()
    # rising crossings of 0.9 V at 70 ps a period, falling at 250 + 28 ps
    times, slopes = noise.edge_slopes(time, value, 0.9, "rise")
    assert times == pytest.approx(70e-12 + 500e-12 * np.arange(4), abs=1e-15)
    assert slopes == pytest.approx(np.full(4, 10e9), rel=1e-9)
    times, slopes = noise.edge_slopes(time, value, 0.9, "fall")
    assert times[0] == pytest.approx(278e-12, abs=1e-15)
    assert slopes == pytest.approx(np.full(times.size, -25e9), rel=1e-9)


def test_edge_slopes_reject_garbled_waveform():
    time, value = ramp_train()
    with pytest.raises(ValueError):
        noise.edge_slopes(time, value[:-1], 0.9, "rise")
    with pytest.raises(ValueError):
        noise.edge_slopes(time, value, 0.9, "up")
    with pytest.raises(ValueError):
        noise.edge_slopes(time, np.where(time > 1e-9, np.nan, value), 0.9, "rise")


def test_last_crossing_before_a_limit():
    assert noise.last_before([1e-9, 2e-9, 3e-9], 2.5e-9, "b1") == 2e-9
    with pytest.raises(ValueError):
        noise.last_before([1e-9, 2e-9], 0.5e-9, "b1")


def test_band_area_of_power_laws():
    freqs = np.geomspace(1e3, 1e9, 61)
    assert noise.band_area(freqs, np.full(61, 2e-15), 1e4, 1e6) == pytest.approx(2e-15 * 0.99e6)
    assert noise.band_area(freqs, 1e-12 * 1e3 / freqs, 1e4, 1e6) == \
        pytest.approx(1e-9 * np.log(100), rel=1e-9)
    with pytest.raises(ValueError):
        noise.band_area(freqs, np.full(61, 2e-15), 1e2, 1e6)
    with pytest.raises(ValueError):
        noise.band_area(freqs, -np.full(61, 2e-15))


LORENTZ = np.geomspace(10e3, 100e9, 71)


def lorentzian(white=1e-15, pole=1e9):
    return white / (1 + (LORENTZ / pole) ** 2)


def test_edge_time_noise_of_a_single_pole():
    # W / (1 + (f/fp)^2) integrates to W fp pi / 2, and pi / 4 of that lies
    # above fp. Sampled at 2e9 edges a second, the part above 1 GHz folds
    # into 0 to 1 GHz: S_t = (W + W pi / 4) / slope^2 well below the pole.
    spectrum, variance = noise.edge_time_noise(LORENTZ, lorentzian(), -1e10, 2e9)
    assert variance == pytest.approx(1e-15 * 1e9 * np.pi / 2 / 1e20, rel=0.01)
    assert spectrum[0] == pytest.approx(1e-15 * (1 + np.pi / 4) / 1e20, rel=0.01)
    assert spectrum[-1] == pytest.approx((lorentzian()[0] / (1 + (62.5e6 / 1e9) ** 2)
                                          + 1e-15 * np.pi / 4) / 1e20, rel=0.01)

    # sampled eight times as seldom, the same fold gives a density 16 times
    # larger, less what now stays below half the rate
    slow = noise.edge_time_noise(LORENTZ, lorentzian(), 1e10, 125e6)[0]
    above = 1e-15 * 1e9 * (np.pi / 2 - np.arctan(62.5e6 / 1e9))
    assert slow[0] == pytest.approx((1e-15 + above / 62.5e6) / 1e20, rel=0.01)


def test_edge_time_noise_rejects_short_or_garbled_spectrum():
    with pytest.raises(ValueError):
        noise.edge_time_noise(LORENTZ, np.full(71, 1e-15), 1e10, 2e9)
    with pytest.raises(ValueError):
        noise.edge_time_noise(LORENTZ[:40], lorentzian()[:40], 1e10, 2e9)
    with pytest.raises(ValueError):
        noise.edge_time_noise(LORENTZ, lorentzian(), 0.0, 2e9)
    with pytest.raises(ValueError):
        noise.edge_time_noise(LORENTZ, lorentzian(), 1e10, 100e6)
    garbled = lorentzian()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        noise.edge_time_noise(LORENTZ, garbled, 1e10, 2e9)


def test_worst_edge_in_both_orders():
    louder, quieter = np.full(noise.SPECTRUM.size, 2e-34), np.full(noise.SPECTRUM.size, 1e-34)
    assert noise.worst_edge({"rise": (louder, 0), "fall": (quieter, 0)}) == "rise"
    assert noise.worst_edge({"rise": (quieter, 0), "fall": (louder, 0)}) == "fall"
    with pytest.raises(ValueError):
        noise.worst_edge({})


CELL = """* header
.subckt buf vdd vss in
+ out
xm1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
xm2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
.ends buf
"""


def test_open_cell_adds_inner_nodes_to_its_ports():
    text, ports = noise.open_cell(CELL, "buf", ("mid",))
    assert ports == ["vdd", "vss", "in", "out", "mid"]
    lines = text.splitlines()
    assert lines[0] == ".subckt buf_open vdd vss in out mid"
    assert lines[-1] == ".ends buf_open" and len(lines) == 4


@pytest.mark.parametrize("cell, nodes", [
    ("inv", ("mid",)),
    ("buf", ("nowhere",)),
    ("buf", ("out",)),
])
def test_open_cell_rejects_unknown_cell_or_node(cell, nodes):
    with pytest.raises(ValueError):
        noise.open_cell(CELL, cell, nodes)


def test_open_cell_needs_its_end():
    with pytest.raises(ValueError):
        noise.open_cell(CELL.replace(".ends buf\n", ""), "buf", ("mid",))


def edge_record(named_rise=20e9):
    """Every probe of the edge run as the trapezoid, each node a little later
    than the one before it; differential pairs as complements, and the
    extracted vectors with a steeper rising edge."""
    _, base = ramp_train(step=1e-12)
    time = np.arange(0, noise.EDGE_STOP, 1e-12)
    data = {"time": time}
    for k, (name, _) in enumerate(noise.edge_probes().items()):
        shifted = np.interp((time - 7e-12 * k) % 500e-12, np.arange(base.size) * 1e-12, base)
        data[name] = 1.8 - shifted if name.endswith((".in", ".qn", ".inn")) else shifted
    rise = named_rise * ((time % 500e-12))
    data["named.phase.out"] = np.clip(np.where(time % 500e-12 < 250e-12, 0.2 + rise,
                                               1.6 - 25e9 * (time % 500e-12 - 250e-12)), 0.2, 1.6)
    return data


def test_stage_crossings_follow_the_count_chain_back():
    data = edge_record()
    found, bias = noise.stage_crossings(data)
    time = data["time"]

    # the rising fb edge, then each stage's last edge before the next one's
    limit = time[-1] - noise.EDGE_MARGIN
    for name in ("out", "o5", "q4", "b4", "q3", "b3", "q2", "b2", "q1", "b1"):
        stage = f"count_{name}"
        edge = next(entry[5][0] for entry in noise.STAGES if entry[0] == stage)
        value = data[f"count.{name}"]
        times = noise.measure.crossings(time, value, 0.9, edge)
        expected = times[times < limit][-1]
        assert found[(stage, edge)]["time"] == pytest.approx(expected, abs=1e-15)
        limit = expected

    # named slope from the extracted vector, held inputs interpolated
    driver = found[("phase_driver", "rise")]
    assert driver["slope"] == pytest.approx(20e9, rel=1e-6)
    assert found[("phase_driver", "fall")]["slope"] == pytest.approx(-25e9, rel=1e-6)
    assert found[("phase_slicer", "rise")]["slope"] == pytest.approx(10e9, rel=1e-6)
    assert driver["voltages"]["za"] == pytest.approx(
        np.interp(driver["time"], time, data["phase.za"]), abs=1e-9)
    master = found[("latch_master", "rise")]
    assert master["voltages"]["ip"] == pytest.approx(master["voltages"]["in"], abs=1e-3)
    assert set(bias) == {"vbn_div", "vbn_buf"}


def test_stage_crossings_reject_missing_or_flat_probe():
    data = edge_record()
    del data["count.o5"]
    with pytest.raises(ValueError):
        noise.stage_crossings(data)
    data = edge_record()
    data["count.q3"] = np.full(data["time"].size, 0.9)
    with pytest.raises(ValueError):
        noise.stage_crossings(data)


# ------------------------------------------------------------------------------
# Drawn oscillator's devices
# ------------------------------------------------------------------------------

DRAWN = """* extraction
.subckt ducq4_vco vdd vss vctrl vvar band0 band1 band2 band3 lp ln vbp_vco hold
X0 a_1# a_2# vss sky130_fd_pr__res_high_po_0p35 l=40.12
X1 vbp_vco a_1# vss sky130_fd_pr__res_high_po_0p35 l=40.12
X2 a_2# xbias.vbp_f vss sky130_fd_pr__res_high_po_0p35 l=40.12
X3 vvar a_3# vss sky130_fd_pr__res_high_po_0p35 l=40.12
X4 a_3# xbias.vvar_f vss sky130_fd_pr__res_high_po_0p35 l=40.12
X5 lp ln a_9# vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=48
X6 a_9# xbias.vbp_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=72
X7 vctrl a_4# vctrl vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=16
X8 vbp_vco hold xbias.vbp_f vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X9 vvar hold xbias.vvar_f vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X10 a_5# band0 a_6# vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
X11 a_7# xbias.vlo_f vss sky130_fd_pr__res_high_po w=1 l=18
X12 a_5# a_8# vss sky130_fd_pr__res_high_po w=1 l=30
X13 lp a_7# sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 lp vss 12f
X14 a_10# xbias.vlo_f vss sky130_fd_pr__res_high_po_0p35 l=40.12
X15 a_10# xbias.vhi_f vss sky130_fd_pr__res_high_po_0p35 l=40.12
.ends
"""


def test_drawn_oscillator_groups():
    groups = noise.oscillator_devices(DRAWN)
    assert [groups[f"x{k}"] for k in (0, 1, 2)] == ["bias"] * 3
    assert groups["x3"] == groups["x4"] == "varbias"
    assert (groups["x5"], groups["x6"], groups["x7"]) == ("pair", "tail", "varactors")
    assert (groups["x8"], groups["x9"]) == ("bias", "varbias")
    assert (groups["x10"], groups["x11"], groups["x12"]) == ("tank", "varbias", "tank")
    assert "x13" not in groups and "c0" not in groups
    assert noise.group_of("xvco.x6", groups) == "tail"
    assert noise.group_of("xvco.x0.rbody", groups) == "bias"
    assert noise.group_of("xvco.xmtail", groups) == "tail"
    with pytest.raises(ValueError, match="no source group"):
        noise.group_of("xvco.x99", groups)


def test_drawn_oscillator_unknowns_fail():
    odd = DRAWN.replace("X10 a_5# band0", "X10 a_5# a_11#")
    with pytest.raises(ValueError, match="fits no source group"):
        noise.oscillator_devices(odd)
    with pytest.raises(ValueError, match="whole subcircuit"):
        noise.oscillator_devices(DRAWN.replace(".ends", ""))
    with pytest.raises(ValueError, match="whole subcircuit"):
        noise.oscillator_devices("")


def test_filtered_nodes_plain_and_prefixed():
    nodes = noise.filtered_nodes(DRAWN)
    assert nodes == {"vbp": "xvco.xbias.vbp_f", "vvar": "xvco.xbias.vvar_f",
                     "lo": "xvco.xbias.vlo_f", "hi": "xvco.xbias.vhi_f"}
    plain = DRAWN.replace("xbias.", "")
    assert noise.filtered_nodes(plain)["lo"] == "xvco.vlo_f"
    with pytest.raises(ValueError, match="2 nets named vlo_f"):
        noise.filtered_nodes(DRAWN.replace("X15 a_10# xbias.vhi_f", "X15 vlo_f xbias.vhi_f"))
    with pytest.raises(ValueError, match="0 nets named vhi_f"):
        noise.filtered_nodes(DRAWN.replace("xbias.vhi_f", "a_12#"))
