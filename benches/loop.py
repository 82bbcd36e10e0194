# ==============================================================================
# loop.py        loop settling run and short transistor runs
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model
from bands import search
from spice import ROOT, Corner, ngspice, report, side_by_side, stage, transient

BENCH      = "loop"
TARGET     = 4.0e9
RATIO      = 32
REFERENCE  = TARGET / RATIO
PERIOD     = 1 / REFERENCE
WINDOW     = (0.4, 1.3)
LOAD       = "100f"

CORE_DECK  = ROOT / "benches" / "ducq4_core.spice"
CORE       = (CORE_DECK, ROOT / "benches" / "behavioural.spice")

# The preset switch opens at RELEASE, long before the loop closes.
RELEASE    = 2e-9

# ------------------------------------------------------------------------------
# Run lengths
# ------------------------------------------------------------------------------

# oscillator runs: stop time and tank periods counted before it
SEARCH_RUN    = (3.2e-9, 4)
CURVE_RUN     = (6e-9, 10)
CURVE_SPAN    = 0.15
CURVE_NEAR    = (0.05, 0.1, 0.075)
CURVE_SPACING = 0.02

# delay run: control stepped at DELAY_STEP; divided edges from DELAY_SETTLE on
DELAY_STEP    = 14e-9
DELAY_STOP    = 30e-9
DELAY_SETTLE  = 5e-9
DELAY_LONGEST = 2e-9

# settling run
SETTLE_ERROR  = 300e-12
SETTLE_CYCLES = 200
SETTLE_CLOSE  = 32e-9

# short transistor runs: en rises half a period before the first divided edge
# after SHORT_OPEN, which leaves the cycle before closing inside the run. The
# preset is held until the tank has started, because the tank's growing swing
# moves vctrl's mean by about 4 mV on a floating filter.
SHORT_ERROR   = 100e-12
SHORT_CYCLES  = 10
SHORT_RELEASE = 6e-9
SHORT_OPEN    = 13e-9
SHORT_MARGIN  = 0.5e-9
CHARGE_CYCLES = (2, 5)
POWER_CYCLES  = 5
MODEL_ENABLE  = 20e-9

# 0.1 mV moves the tank about 50 kHz, under 1 ps over the open run.
OPEN_TOLERANCE = 0.1e-3

# whole transistor loop: closes at the first divided edge after CLOSE. Slow
# settles slowest and gets the longest run.
CLOSE         = 32e-9
WHOLE_ERROR   = 300e-12
WHOLE_CYCLES  = {"tt": 110, "slow": 118, "fast": 110}
COMPARED      = slice(5, 41)

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def supplies(corner, band, enable_at=None):
    """Supply, band word, hold released, and en rising at enable_at if given."""
    bits = [(band >> k) & 1 for k in range(4)]
    lines = [f"vdd   vdd  0  {corner.vdd}"]
    lines += [f"vband{k} band{k} 0 {corner.vdd * bit}" for k, bit in enumerate(bits)]
    lines.append("vhold hold 0 0")
    if enable_at is None:
        lines.append("ven   en   0  0")
    else:
        lines.append(f"ven   en   0  pwl(0 0 {enable_at} 0 {enable_at + 50e-12} {corner.vdd})")
    return "\n".join(lines)


def reference(corner, delay):
    # Off-chip source: 50 Ohm, 200 ps edges and a pad's capacitance
    high = PERIOD / 2 - 200e-12
    return (f"vref  refsrc 0 pulse(0 {corner.vdd} {delay} 200p 200p {high} {PERIOD})\n"
            "rref  refsrc ref_clk 50\n"
            "cpad  ref_clk 0 1p")


def core(cell="ducq4_core"):
    return ("xcore vdd 0 ref_clk hold en band0 band1 band2 band3 "
            f"clk_i clk_q clk_ib clk_qb clk_logic clk_fbh {cell}\n"
            f"cload_i  clk_i  0 {LOAD}\n"
            f"cload_q  clk_q  0 {LOAD}\n"
            f"cload_ib clk_ib 0 {LOAD}\n"
            f"cload_qb clk_qb 0 {LOAD}")


def preset(vctrl, kick=True, release=RELEASE):
    """Filter charged to vctrl, released before the loop closes.

    An ideal switch in the bench holds cpout at vctrl through the operating
    point. With .ic alone the operating point failed at some presets, and
    ngspice's fallback ramp dropped the preset. The tank and the divider get a
    small kick where they are transistors.
    """
    lines = [f"vpreset preset 0 {vctrl}",
             f"vrelease release 0 pwl(0 1 {release} 1 {release + 50e-12} 0)",
             "spreset preset xcore.cpout release 0 preset_switch",
             ".model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"]
    if kick:
        lines.append(".ic v(xcore.lp)=0.05 v(xcore.ln)=-0.05 v(xcore.xquad.ip)=1.7 v(xcore.xquad.in)=1.3")
    return "\n".join(lines)


def check_preset(data, vctrl, start, stop):
    """The preset held: vctrl's mean over [start, stop] within 20 mV of vctrl."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 2:
        sys.exit(f"loop: no vctrl samples between {start:.3g} and {stop:.3g} s")
    mean = float(np.mean(data["vctrl"][window]))
    if abs(mean - vctrl) > 0.02:
        sys.exit(f"loop: vctrl averaged {mean:.4f} V against the preset {vctrl:.4f} V")


def probed_core(text):
    """The core deck text with a 0 V ammeter between the pump's output and
    cpout, as the cell ducq4_core_probed.

    The ammeter is electrically transparent and gives the pump's current as
    i(v.xcore.vpump), positive into the filter.
    """
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] == ["ducq4_core"]:
            line = line.replace("ducq4_core", "ducq4_core_probed", 1)
        elif words[:1] == [".ends"]:
            line = ".ends ducq4_core_probed"
        elif words[:1] == ["xcp"] and len(words) == 10 and words[7] == "cpout":
            words[7] = "pumpout"
            line = " ".join(words) + "\nvpump pumpout cpout 0"
            found += 1
        lines.append(line)
    if found != 1 or not any(line.startswith(".subckt ducq4_core_probed") for line in lines):
        raise ValueError(f"the core has {found} pump instances driving cpout, expected 1")
    return "\n".join(lines)


class Circuit:
    """The loop under test: a core cell, its definition if the bench makes it,
    the filter's preset and its release, and the largest time step."""

    def __init__(self, band, vctrl, cell="ducq4_core", definition="", step="5p", kick=True,
                 release=RELEASE):
        self.band, self.vctrl, self.release = band, vctrl, release
        self.cell, self.definition, self.step, self.kick = cell, definition, step, kick

    def netlist(self):
        return "\n".join(part for part in (self.definition, core(self.cell),
                                           preset(self.vctrl, self.kick, self.release)) if part)


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------

def oscillator(corner, band, control):
    """Oscillator biased from ducq4_bias and loaded as in the core, with the
    drawn group, its four phase loads, both dividers and fb's own loads."""
    vdd = corner.vdd
    bits = "\n".join(f"vb{k}     band{k} 0      {vdd * ((band >> k) & 1)}" for k in range(4))
    return f"""
* supply, bias and the pump's mirror diode on icp
vdd     vdd    0      {vdd}
xbias   vdd    0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp    icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* control through the loop filter, and band word
* The tank's harmonics ride on vctrl through the varactors, so vctrl must see
* the filter's impedance as in the core. An ideal source there reads about
* 26 MHz high at tt.
vctrl   cpout  0      {control}
xlf     cpout  vctrl  0      ducq4_lf
{bits}

* oscillator, drawn group and dividers
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp 0  ducq4_vco
xcoil   lp     ln     0      ducq4_coil
xquad   vdd    0      lp     ln     vbndiv vbnbuf clk_i  clk_q  clk_ib clk_qb
+       fbclk  dummyclk  ducq4_quad
cli     clk_i  0      {LOAD}
clq     clk_q  0      {LOAD}
clib    clk_ib 0      {LOAD}
clqb    clk_qb 0      {LOAD}
xdiv16  vdd    0      fbclk     fb     ducq4_div16
xdiv16d vdd    0      dummyclk  dm     ducq4_div16

* detector and logic divider on fb, the detector held in reset
xpfd    vdd    0      0      fb     0      up     upb    dn     dnb    ducq4_pfd
xfbhalf vdd    0      fb     clk_fbh  ducq4_tspc2

.ic v(lp)=0.05 v(ln)=-0.05 v(xquad.ip)=1.7 v(xquad.in)=1.3"""


def tank_edges(corner, band, control, stop, name):
    """Rising edges of the tank in one oscillator run."""
    data = transient(corner, name, [oscillator(corner, band, control)], "4.5p", stop,
                     {"tank": "v(lp)-v(ln)"})
    return measure.crossings(data["time"], data["tank"], 0.0, "rise")


def frequency_before(edges, stop, cycles):
    """Mean frequency over the last cycles periods that end by stop."""
    edges = np.asarray(edges)[np.asarray(edges) <= stop]
    if edges.size < cycles + 1:
        raise ValueError(f"{edges.size} tank edges by {stop:.3g} s, fewer than {cycles + 1}")
    return cycles / (edges[-1] - edges[-1 - cycles])


def choose_band(corner):
    """Band that the search chooses at vmid, counting each band once."""
    stop, cycles = SEARCH_RUN
    counted = {}

    def count(band):
        if band not in counted:
            tank = tank_edges(corner, band, corner.vmid, stop, f"search{band:02d}")
            counted[band] = frequency_before(tank, stop, cycles)
        return counted[band]

    return search(count), counted


def curve_point(corner, band, vctrl, name):
    stop, cycles = CURVE_RUN
    return frequency_before(tank_edges(corner, band, vctrl, stop, name), stop, cycles)


def near_point(points, centre, side):
    """A control voltage beside centre on one side, clear of the points taken."""
    for offset in CURVE_NEAR:
        volts = centre + side * offset
        if min(abs(volts - point) for point in points) >= CURVE_SPACING:
            return float(volts)
    raise ValueError(f"no curve point beside {centre:.3f} V clear of {sorted(points)}")


def delay_run(corner, band, low, high):
    """Frequency at low and the divider chain's delay, from one run whose
    control steps from low to high.

    The delay is read from the tank's counted phase across the frequency step
    (measure.chain_delay) rather than stage by stage, because the step needs
    only the tank and fb, no node inside the extracted group, and no knowledge
    of which tank edge clocks which latch. The run before the step is the
    curve's own run at low.
    """
    control = f"pwl(0 {low} {DELAY_STEP} {low} {DELAY_STEP + 100e-12} {high})"
    data = transient(corner, "delay", [oscillator(corner, band, control)], "4.5p",
                     DELAY_STOP, {"tank": "v(lp)-v(ln)", "fb": "v(fb)"})
    tank = measure.crossings(data["time"], data["tank"], 0.0, "rise")
    divided = measure.crossings(data["time"], data["fb"], corner.vdd / 2, "rise")
    stop, cycles = CURVE_RUN
    return (frequency_before(tank, stop, cycles),
            measure.chain_delay(tank, divided[divided > DELAY_SETTLE], RATIO, DELAY_LONGEST))


def tuning(corner, band):
    """Five points of the band's curve, two of them beside the voltage that
    gives the target, and the divider chain's delay."""
    low, high = corner.vmid - CURVE_SPAN, corner.vmid + CURVE_SPAN
    first = side_by_side(corner, {"delay":      (delay_run, band, low, high),
                                  "curve_vmid": (curve_point, band, corner.vmid, "curve_vmid"),
                                  "curve_high": (curve_point, band, high, "curve_high")})
    curve = {}
    curve[low], delay = first["delay"]
    curve[corner.vmid] = first["curve_vmid"]
    curve[high] = first["curve_high"]

    centre = model.control_for(curve, TARGET)
    beside = {}
    for side, name in ((-1, "curve_below"), (1, "curve_above")):
        beside[name] = near_point(list(curve) + list(beside.values()), centre, side)
    second = side_by_side(corner, {name: (curve_point, band, volts, name)
                                   for name, volts in beside.items()})
    for name, volts in beside.items():
        curve[volts] = second[name]
    return curve, delay


def control_load(corner, band, vctrl):
    """Small-signal capacitance that the oscillator hangs on vctrl, at 3 MHz."""
    bits = "\n".join(f"vb{k} b{k} 0 {corner.vdd * ((band >> k) & 1)}" for k in range(4))
    body = "\n".join([
        f"vdd   vdd  0  {corner.vdd}",
        f"vctrl vctrl 0 dc {vctrl} ac 1",
        bits,
        "xbias vdd 0 vbp vbn_div vbn_buf vvar vmid icp ducq4_bias",
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2",
        "xvco vdd 0 vctrl vvar b0 b1 b2 b3 lp ln vbp 0 ducq4_vco",
        "xcoil lp ln 0 ducq4_coil",
        ".control",
        "set num_threads=1",
        "ac lin 1 3e6 3e6",
        "let load = -imag(i(vctrl)) / (2 * 3.141592653589793 * 3e6)",
        "print load > load.txt",
        ".endc"])
    folder = ngspice(corner, "load", body)
    values = [float(line.split("=")[1]) for line in (folder / "load.txt").read_text().splitlines()
              if line.startswith("load =")]
    if len(values) != 1 or not 0 < values[0] < 1e-11:
        sys.exit(f"loop: capacitance on vctrl unreadable: {values}")
    return values[0]


# ------------------------------------------------------------------------------
# Settling core, oscillator and dividers behavioural
# ------------------------------------------------------------------------------

SETTLE_BLOCKS = ("refbuf", "pfd", "cp", "bias", "lf", "hold", "tspc2")


def settle_core(real, curve, load, delay=0.0):
    """A core with the oscillator and dividers behavioural, fitted to the five
    points of curve and to the divider chain's delay.

    Blocks named in real are transistors; the others are behavioural or, for
    the filter, ideal parts of the same values.
    """
    volts = sorted(curve)
    if len(volts) != 5:
        raise ValueError(f"the behavioural oscillator takes 5 curve points, got {len(volts)}")
    pairs = " ".join(f"v{k}={v} f{k}={curve[v]}" for k, v in enumerate(volts))
    lines = [".subckt ducq4_settle vdd vss ref_clk hold en band0 band1 band2 band3",
             "+ clk_i clk_q clk_ib clk_qb clk_logic clk_fbh"]
    lines.append("xrefbuf vdd vss ref_clk ref ducq4_refbuf" if "refbuf" in real
                 else "rrefbuf ref_clk ref 1")
    lines.append("xpfd vdd vss ref fb en up upb dn dnb "
                 + ("ducq4_pfd" if "pfd" in real else "beh_pfd"))
    lines.append("xcp vdd vss up upb dn dnb cpout icp "
                 + ("ducq4_cp" if "cp" in real else "beh_cp"))
    if "bias" in real:
        lines.append("xbias vdd vss vbp_vco vbn_div vbn_buf vvar vmid icp ducq4_bias")
    if "lf" in real:
        lines.append("xlf cpout vctrl vss ducq4_lf")
    else:
        lines += ["r1 cpout zero 5.4k", "c1 zero vss 32.7p", "c2 cpout vss 0.15p",
                  "r3 cpout vctrl 1.8k", "c3 vctrl vss 0.2p"]
    if "hold" in real:
        lines.append("xhold vdd vss hold cpout vmid ducq4_hold")
    if "tspc2" in real:
        lines += ["xlogic vdd vss ref clk_logic ducq4_tspc2",
                  "xfbhalf vdd vss fb clk_fbh ducq4_tspc2"]
    else:
        lines += ["rlogic clk_logic vss 1meg", "rfbhalf clk_fbh vss 1meg"]
    # The phase outputs have no driver here; tie them so the operating point
    # is not singular.
    lines += [f"r{name} {name} vss 1meg" for name in ("clk_i", "clk_q", "clk_ib", "clk_qb")]
    lines += [f"cvco vctrl vss {load}",
              f"xosc vdd vss vctrl fb beh_vcodiv {pairs} delay={delay:.6g}",
              ".ends ducq4_settle"]
    return "\n".join(lines)


def settle_circuit(band, vctrl, text):
    return Circuit(band, vctrl, "ducq4_settle", text, step="20p", kick=False)


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------

def open_run(corner, circuit, stop, name, probes):
    """The loop held open, the reference source starting at 1 ns."""
    parts = [supplies(corner, circuit.band), reference(corner, 1e-9), circuit.netlist()]
    return transient(corner, name, parts, circuit.step, stop, probes, CORE)


def closing(corner, data, after):
    """First divided edge after `after` in an open run, and the delay from the
    reference source to the detector's input."""
    level = corner.vdd / 2
    divided = measure.crossings(data["time"], data["fb"], level, "rise")
    buffered = measure.crossings(data["time"], data["ref"], level, "rise")
    divided = divided[divided > after]
    if divided.size < 1 or buffered.size < 1:
        sys.exit(f"loop: the open run shows no divided edge after {after * 1e9:.0f} ns")
    return float(divided[0]), float(buffered[0] - 1e-9)


def closed_run(corner, circuit, error, first, latency, stop, name, probes):
    """The loop closed half a period before the divided edge at first, with
    the reference error ahead of it, so the detector's first edge is the
    reference's and the step is exactly error."""
    delay = first - error - latency
    delay -= PERIOD * np.floor((delay - 2e-9) / PERIOD)
    enable = first - PERIOD / 2
    parts = [supplies(corner, circuit.band, enable_at=enable),
             reference(corner, delay), circuit.netlist()]
    return transient(corner, name, parts, circuit.step, stop, probes, CORE), enable


LOCK_PROBES = {"ref": "v(xcore.ref)", "fb": "v(xcore.fb)",
               "vctrl": "v(xcore.vctrl)", "supply": "i(vdd)"}


def closed_loop(corner, circuit, error, cycles, name, close=CLOSE):
    """An open run that times the closing, then the loop closed for cycles."""
    opened = open_run(corner, circuit, close + 2 * PERIOD, name + "_open",
                      {"fb": "v(xcore.fb)", "ref": "v(xcore.ref)"})
    first, latency = closing(corner, opened, close)
    data, enable = closed_run(corner, circuit, error, first, latency,
                              close + cycles * PERIOD, name, LOCK_PROBES)
    check_preset(data, circuit.vctrl, RELEASE + PERIOD, close - PERIOD)
    return data, enable


def lock_record(corner, data, enable):
    """Reference edges after en rose and the divided clock's offset at each."""
    level = corner.vdd / 2
    ref = measure.crossings(data["time"], data["ref"], level, "rise")
    fb = measure.crossings(data["time"], data["fb"], level, "rise")
    ref = ref[ref > enable]
    return ref, measure.phase_offsets(ref, fb)


@dataclass(frozen=True)
class Settled:
    figures: measure.LockFigures
    initial: float
    vctrl:   float
    inside:  np.ndarray
    ref:     np.ndarray
    offsets: np.ndarray


def settled(corner, data, enable, record):
    """Lock figures over the last 40 reference cycles, and the offsets record
    written to the file record."""
    ref, offsets = lock_record(corner, data, enable)
    last = ref[-40:]
    inside = (data["time"] >= last[0]) & (data["time"] <= last[-1])
    figures = measure.lock_figures(offsets, data["vctrl"][inside], *WINDOW)
    np.savetxt(corner.folder / record, np.column_stack([ref, offsets]))
    return Settled(figures, float(offsets[0]), float(np.mean(data["vctrl"][inside])),
                   inside, ref, offsets)


def report_settled(result, others, rows=""):
    """Lock figures, locked and phase_error_ps under rows and the rest under others."""
    report(f"{rows}locked", result.figures.locked)
    report(f"{rows}phase_error_ps", result.figures.phase_error * 1e12)
    report(f"{others}drift_ps", result.figures.drift * 1e12)
    report(f"{others}initial_error_ps", result.initial * 1e12)
    report(f"{others}static_offset_ps", result.figures.mean * 1e12)
    report(f"{others}vctrl_final_v", result.vctrl)


# ------------------------------------------------------------------------------
# Short transistor runs
# ------------------------------------------------------------------------------

SHORT_PROBES = {"ref": "v(xcore.ref)", "fb": "v(xcore.fb)", "vctrl": "v(xcore.vctrl)",
                "tank": "v(xcore.lp)-v(xcore.ln)", "pump": "i(v.xcore.vpump)",
                "supply": "i(vdd)"}


@dataclass(frozen=True)
class Short:
    offsets:    np.ndarray
    times:      np.ndarray
    counts:     np.ndarray
    charges:    np.ndarray
    means:      np.ndarray
    correction: measure.Correction
    power:      float


def short_record(corner, data, enable):
    """Figures of a short run: offsets at cycles 1 to SHORT_CYCLES, tank cycles
    in each divided period, and charge and mean vctrl of cycles 0 to
    SHORT_CYCLES, cycle 0 being the one before closing."""
    level = corner.vdd / 2
    time = data["time"]
    ref = measure.crossings(time, data["ref"], level, "rise")
    fb = measure.crossings(time, data["fb"], level, "rise")
    tank = measure.crossings(time, data["tank"], 0.0, "rise")
    before, after = ref[ref <= enable], ref[ref > enable]
    if before.size < 1 or after.size < SHORT_CYCLES:
        raise ValueError(f"the run holds {after.size} reference edges after closing "
                         f"and {before.size} before")
    edges = np.concatenate([before[-1:], after[:SHORT_CYCLES]])
    bounds = measure.cycle_bounds(edges)
    offsets = measure.phase_offsets(edges[1:], fb)
    charges = measure.window_integrals(time, data["pump"], bounds)
    means = measure.window_means(time, data["vctrl"], bounds)
    power = -corner.vdd * measure.window_means(
        time, data["supply"], bounds[[-1 - POWER_CYCLES, -1]])[0]
    return Short(offsets, edges[1:], measure.divided_counts(tank, fb[fb >= bounds[0]]),
                 charges, means, measure.step_correction(offsets[0], charges, means, *CHARGE_CYCLES),
                 float(power))


def open_figures(corner, data, first):
    """Drift of the divided clock against a perfect reference over cycles 1 to
    SHORT_CYCLES of the open run, its mean frequency there, and vctrl's own
    move from cycle 0 to cycle CHARGE_CYCLES[1]."""
    fb = measure.crossings(data["time"], data["fb"], corner.vdd / 2, "rise")
    k = int(np.argmin(np.abs(fb - first)))
    if k < 1 or fb.size < k + SHORT_CYCLES:
        raise ValueError("the open run does not hold cycles 0 to 10 around its closing edge")
    cycles = fb[k - 1:k + SHORT_CYCLES]
    span = cycles[-1] - cycles[1]
    bounds = measure.cycle_bounds(cycles)[:CHARGE_CYCLES[1] + 2]
    means = measure.window_means(data["time"], data["vctrl"], bounds)
    return (span - (SHORT_CYCLES - 1) * PERIOD, RATIO * (SHORT_CYCLES - 1) / span,
            means[CHARGE_CYCLES[1]] - means[0])


def model_curve(curve, vctrl, frequency):
    """The band's curve moved to frequency at vctrl.

    The curve's runs count the tank within 6 ns of its start, and the
    oscillator then slows by about 0.5 MHz over the next 100 ns, as vvar and
    the varactor gates settle. The model starts where the transistors are.
    """
    volts = np.array(sorted(curve))
    shift = frequency - float(np.interp(vctrl, volts, [curve[v] for v in volts]))
    return [(float(v), float(curve[v] + shift)) for v in volts], shift


def model_offsets(record, times):
    """The model's divided minus reference offset at each time, in seconds."""
    times = np.asarray(times, dtype=float)
    if times[0] < record["time"][0] or times[-1] > record["time"][-1]:
        raise ValueError("the model record does not cover the compared cycles")
    return np.interp(times, record["time"], record["theta"]) * PERIOD


def step_agreement(offsets, predicted):
    """Largest difference of the transistor and model phase records, in percent
    of the step that the transistor record starts from."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < SHORT_CYCLES or np.size(predicted) != offsets.size:
        raise ValueError(f"the records hold {offsets.size} and {np.size(predicted)} cycles, "
                         f"not {SHORT_CYCLES} each")
    return measure.agreement(offsets, predicted, offsets[0])


def worst_agreement(agreements):
    values = [measure._number(value, "agreement") for value in agreements]
    if not values:
        raise ValueError("no agreement to judge")
    return max(values)


def ratio_range(runs):
    counts = np.concatenate([np.asarray(run.counts) for run in runs])
    if counts.size == 0:
        raise ValueError("no divided period counted")
    return int(counts.min()), int(counts.max())


def fb_run(corner, circuit, error, first, latency, stop, name):
    """One short run closed with the reference error ahead of the divided edge at first."""
    data, enable = closed_run(corner, circuit, error, first, latency, stop, name, SHORT_PROBES)
    check_preset(data, circuit.vctrl, SHORT_RELEASE, enable)
    return short_record(corner, data, enable)


def short_circuit(band, vctrl):
    return Circuit(band, vctrl, "ducq4_core_probed", probed_core(CORE_DECK.read_text()),
                   release=SHORT_RELEASE)


def opening(corner, band, vctrl):
    """The open run's closing edge, reference delay, and oscillator drift,
    frequency and vctrl move."""
    opened = open_run(corner, short_circuit(band, vctrl),
                      SHORT_OPEN + SHORT_CYCLES * PERIOD + SHORT_MARGIN, "short_open", SHORT_PROBES)
    first, latency = closing(corner, opened, SHORT_OPEN)
    return first, latency, open_figures(corner, opened, first)


def settling(corner, band, target, curve, delay):
    """The settling run from the control for the target, and the oscillator's load on vctrl."""
    load = control_load(corner, band, target)
    circuit = settle_circuit(band, target, settle_core(SETTLE_BLOCKS, curve, load, delay))
    data, enable = closed_loop(corner, circuit, SETTLE_ERROR, SETTLE_CYCLES, "settle", SETTLE_CLOSE)
    return load, settled(corner, data, enable, "settle_offsets.txt")


def short_runs(corner, band, curve, vctrl, opened):
    """The fb-late and fb-early runs, each closed for SHORT_CYCLES at the open
    run's closing edge, and beside them the model's fit on the band's curve
    moved to the open run's frequency."""
    first, latency, opened_figures = opened
    circuit = short_circuit(band, vctrl)
    points, shift = model_curve(curve, vctrl, opened_figures[1])
    stop = first - PERIOD / 2 + SHORT_CYCLES * PERIOD + SHORT_MARGIN
    tasks = {f"short_{name}": (fb_run, circuit, error, first, latency, stop, f"short_{name}")
             for name, error in (("late", SHORT_ERROR), ("early", -SHORT_ERROR))}
    tasks["fit"] = (model.fit, {band: points}, band, vctrl)
    results = side_by_side(corner, tasks)
    runs = {name: results[f"short_{name}"] for name in ("late", "early")}
    return runs, results["fit"], shift


def model_runs(corner, band, vctrl, the_fit, runs):
    """The model's step response from each run's state."""
    tasks, times = {}, {}
    for name, run in runs.items():
        case = {"reference": REFERENCE, "mode": "step", "band": band, "vctrl0": vctrl,
                "theta0": run.offsets[0] * REFERENCE, "en_at": MODEL_ENABLE,
                "stop": MODEL_ENABLE + (SHORT_CYCLES + 1) * PERIOD}
        tasks[f"model_{name}"] = (model.run_case, the_fit, case, f"model_{name}")
        # The detector acts first at the reference edge, and the averaged
        # model spreads each cycle's charge over the cycle after its edge, so
        # the model closes at the first reference edge.
        times[name] = MODEL_ENABLE + run.times - run.times[0]
    records = side_by_side(corner, tasks)
    return {name: model_offsets(records[f"model_{name}"], times[name]) for name in runs}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = Corner(BENCH)

    print("oscillator runs, oscillator with bias, drawn group and dividers on transistors")
    with stage(BENCH, "band search"):
        band, table = choose_band(corner)
    with stage(BENCH, "curve and delay"):
        curve, delay = tuning(corner, band)
        target = model.control_for(curve, TARGET)
    report("osc_band", band)
    report("osc_vmid_ghz", table[band] / 1e9)
    for k, volts in enumerate(sorted(curve)):
        report(f"osc_curve{k}_v", volts)
        report(f"osc_curve{k}_ghz", curve[volts] / 1e9)
    report("osc_target_v", target)
    report("osc_delay_ps", delay * 1e12)

    print("settling run, detector, pump, filter, hold, reference buffer, logic dividers "
          "and bias on transistors, oscillator and dividers behavioural")
    # The settling run ends at the control for the target within microvolts,
    # so the open run starts there beside it. It is run again from the
    # settling run's end if that lies further than OPEN_TOLERANCE away.
    with stage(BENCH, "settling run and open run"):
        results = side_by_side(corner, {"settling": (settling, band, target, curve, delay),
                                        "opening":  (opening, band, target)})
        load, result = results["settling"]
        vctrl = result.vctrl
        opened, open_start = results["opening"], target
        if abs(vctrl - target) > OPEN_TOLERANCE:
            print(f"{BENCH}: the settling run ended {(vctrl - target) * 1e3:+.2f} mV from the "
                  "open run's control, which runs again from there", file=sys.stderr, flush=True)
            opened, open_start = opening(corner, band, vctrl), vctrl
    report("settle_load_pf", load * 1e12)
    report_settled(result, "settle_")
    report("open_start_v", open_start)

    drift, frequency, move = opened[2]
    runs, the_fit, shift = short_runs(corner, band, curve, vctrl, opened)
    print("open run, every block on transistors, loop open")
    report("open_drift_ps", drift * 1e12)
    report("open_frequency_ghz", frequency / 1e9)
    report("open_vctrl_move_mv", move * 1e3)
    for name, run in runs.items():
        print(f"fb {name} run, every block on transistors, ten reference cycles from the "
              "settling run's control voltage, pump read through a 0 V ammeter")
        report(f"{name}_initial_error_ps", run.offsets[0] * 1e12)
        report(f"{name}_ratio_min", run.counts.min())
        report(f"{name}_ratio_max", run.counts.max())
        report(f"{name}_charge_fc", run.correction.charge * 1e15)
        report(f"{name}_vctrl_move_mv", run.correction.move * 1e3)
        report(f"{name}_correction", run.correction.correct)
        report("power_mw" if name == "late" else f"{name}_power_mw", run.power * 1e3)

    print("both short transistor runs")
    least, largest = ratio_range(runs.values())
    report("transistor_ratio", least)
    report("transistor_ratio", largest)
    report("transistor_correction", int(all(run.correction.correct for run in runs.values())))

    print("model against both short transistor runs, started in the same band, control "
          "voltage and phase error")
    with stage(BENCH, "model"):
        predicted = model_runs(corner, band, vctrl, the_fit, runs)
    report("model_shift_mhz", shift / 1e6)
    agreements = {name: step_agreement(run.offsets, predicted[name]) for name, run in runs.items()}
    for name, value in agreements.items():
        report(f"{name}_agreement_pct", value)
        np.savetxt(corner.folder / f"{name}_offsets.txt",
                   np.column_stack([runs[name].times, runs[name].offsets, predicted[name]]),
                   header="reference edge, transistor offset, model offset (s)")
    report("agreement_pct", worst_agreement(agreements.values()))

    print("CPU time by run")
    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", sum(corner.cpu.values()))


# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------

def core_frequency(corner, band, vctrl, name):
    """Free-running frequency of one band in the whole core, filter preset to vctrl."""
    stop = 30e-9
    parts = [supplies(corner, band), reference(corner, 1e-9), core(), preset(vctrl)]
    data = transient(corner, name, parts, "5p", stop,
                     {"tank": "v(xcore.lp)-v(xcore.ln)", "vctrl": "v(xcore.vctrl)"}, CORE)
    check_preset(data, vctrl, stop / 2, stop)
    late = data["time"] > stop / 2
    return measure.frequency(data["time"][late], data["tank"][late], 0.0, 40)


def choose_core_band(corner):
    """Search at vmid in the whole core, counting each band once."""
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = core_frequency(corner, band, corner.vmid, f"band{band:02d}")
        return counted[band]

    return search(count), counted


def core_tuning(corner, band, points):
    return {v: core_frequency(corner, band, v, f"tune{band:02d}_{int(round(v * 1000))}mV")
            for v in points}


def model_step(corner, band, curve, vctrl):
    """The model's response to the whole run's step, fitted to this corner's
    blocks and to the band's curve as the core measured it."""
    the_fit = model.fit(corner, {band: list(curve.items())}, band, vctrl)
    case = {"reference": REFERENCE, "mode": "step", "band": band, "vctrl0": vctrl,
            "theta0": WHOLE_ERROR * REFERENCE, "en_at": 100e-9,
            "stop": 100e-9 + (COMPARED.stop + 2) * PERIOD}
    return model.run_case(corner, the_fit, case, "model_step")


def whole_agreement(ref, offsets, enable, record):
    """Largest difference of the two phase records over cycles 5 to 40 after the step."""
    if ref.size < COMPARED.stop:
        raise ValueError(f"the transistor record has {ref.size} cycles, fewer than {COMPARED.stop}")
    times = 100e-9 + (ref[COMPARED] - enable)
    if times[-1] > record["time"][-1]:
        raise ValueError("the model record ends before cycle 40")
    predicted = np.interp(times, record["time"], record["theta"]) * PERIOD
    return measure.agreement(offsets[COMPARED], predicted, WHOLE_ERROR)


def whole():
    """Every block on transistors from a 300 ps step to lock, as one run."""
    corner = Corner(BENCH)
    band, table = choose_core_band(corner)
    print(f"band = {band}")
    report("band_vmid_ghz", table[band] / 1e9)

    curve = core_tuning(corner, band, [corner.vmid - 0.15, corner.vmid + 0.15])
    curve[corner.vmid] = table[band]
    vctrl = model.control_for(curve, TARGET)
    report("preset_vctrl_v", vctrl)
    try:
        record = model_step(corner, band, curve, vctrl)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"loop: model step: {error}")

    data, enable = closed_loop(corner, Circuit(band, vctrl), WHOLE_ERROR,
                               WHOLE_CYCLES[corner.name], "closed")
    result = settled(corner, data, enable, "offsets.txt")
    report_settled(result, "")
    report("agreement_pct", whole_agreement(result.ref, result.offsets, enable, record))
    inside = result.inside
    power = measure.average_power(data["time"][inside], data["supply"][inside], corner.vdd)
    report("power_mw", power * 1e3)
    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", sum(corner.cpu.values()))


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

LADDER = {
    "behavioural": (),
    "detector":    ("pfd",),
    "pump":        ("pfd", "cp", "bias"),
    "filter":      SETTLE_BLOCKS,
}


def ladder():
    """The loop closed with one group of blocks more on transistors at each step."""
    corner = Corner(BENCH)
    band, table = choose_core_band(corner)
    curve = core_tuning(corner, band, [0.4, 0.625, 0.85, 1.075, 1.3])
    vctrl = model.control_for(curve, TARGET)
    load = control_load(corner, band, vctrl)
    for step, real in LADDER.items():
        circuit = settle_circuit(band, vctrl, settle_core(real, curve, load))
        data, enable = closed_loop(corner, circuit, WHOLE_ERROR, WHOLE_CYCLES[corner.name], step)
        result = settled(corner, data, enable, f"{step}_offsets.txt")
        report_settled(result, step + "_", step + "_")


MODES = {"whole": whole, "ladder": ladder}


if __name__ == "__main__":
    if len(sys.argv) > 2 or (sys.argv[1:] and sys.argv[1] not in MODES):
        sys.exit(f"usage: loop.py [{' | '.join(MODES)}]")
    try:
        MODES[sys.argv[1]]() if sys.argv[1:] else main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"loop: {error}")
