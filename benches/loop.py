# ==============================================================================
# loop.py        closed loop on transistors, from preset to lock
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import model
from bands import search
from spice import ROOT, Corner, ngspice, report, transient

TARGET     = 4.0e9
RATIO      = 32
REFERENCE  = TARGET / RATIO
PERIOD     = 1 / REFERENCE
STEP_ERROR = 300e-12
WINDOW     = (0.4, 1.3)
LOAD       = "100f"

# Preset released at RELEASE; loop closes at the first divided edge after
# CLOSE and runs SETTLE reference cycles. Slow settles slowest and gets the
# longest run that keeps its closed run under 20 minutes of CPU.
RELEASE    = 2e-9
CLOSE      = 32e-9
SETTLE     = {"tt": 110, "slow": 118, "fast": 110}

CORE = (ROOT / "benches" / "ducq4_core.spice", ROOT / "benches" / "behavioural.spice")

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


def core():
    return ("xcore vdd 0 ref_clk hold en band0 band1 band2 band3 "
            "clk_i clk_q clk_ib clk_qb clk_logic clk_fbh ducq4_core\n"
            f"cload_i  clk_i  0 {LOAD}\n"
            f"cload_q  clk_q  0 {LOAD}\n"
            f"cload_ib clk_ib 0 {LOAD}\n"
            f"cload_qb clk_qb 0 {LOAD}")


def preset(vctrl, kick=True):
    """Filter charged to vctrl, released at RELEASE, long before the loop closes.

    An ideal switch in the bench holds cpout at vctrl through the operating
    point. With .ic alone the operating point failed at some presets, and
    ngspice's fallback ramp dropped the preset. The tank and the divider get a
    small kick where they are transistors.
    """
    lines = [f"vpreset preset 0 {vctrl}",
             f"vrelease release 0 pwl(0 1 {RELEASE} 1 {RELEASE + 50e-12} 0)",
             "spreset preset xcore.cpout release 0 preset_switch",
             ".model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"]
    if kick:
        lines.append(".ic v(xcore.lp)=0.05 v(xcore.ln)=-0.05 v(xcore.xquad.ip)=1.7 v(xcore.xquad.in)=1.3")
    return "\n".join(lines)


def check_preset(data, vctrl, start, stop):
    """The preset held: vctrl's mean over [start, stop] within 20 mV of vctrl."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    mean = float(np.mean(data["vctrl"][window]))
    if abs(mean - vctrl) > 0.02:
        sys.exit(f"loop: vctrl averaged {mean:.4f} V against the preset {vctrl:.4f} V")


# ------------------------------------------------------------------------------
# Bands at this corner
# ------------------------------------------------------------------------------

def band_frequency(corner, band, vctrl, name):
    """Free-running frequency of one band with the filter preset to vctrl."""
    stop = 30e-9
    parts = [supplies(corner, band), reference(corner, 1e-9), core(), preset(vctrl)]
    data = transient(corner, name, parts, "5p", stop,
                     {"tank": "v(xcore.lp)-v(xcore.ln)", "vctrl": "v(xcore.vctrl)"}, CORE)
    check_preset(data, vctrl, stop / 2, stop)
    late = data["time"] > stop / 2
    return measure.frequency(data["time"][late], data["tank"][late], 0.0, 40)


def choose_band(corner):
    """Search at vmid, counting each band once; returns the band and the counts."""
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = band_frequency(corner, band, corner.vmid, f"band{band:02d}")
        return counted[band]

    return search(count), counted


def tuning(corner, band, points):
    return {v: band_frequency(corner, band, v, f"tune{band:02d}_{int(round(v * 1000))}mV")
            for v in points}


def control_for_target(curve):
    """vctrl for the target, linear between the bracketing points of a rising curve."""
    volts = np.array(sorted(curve))
    freqs = np.array([curve[v] for v in volts])
    if volts.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"the tuning curve does not rise with vctrl: {curve}")
    if not freqs[0] <= TARGET <= freqs[-1]:
        raise ValueError(f"the chosen band spans {freqs[0]/1e9:.4f} to "
                         f"{freqs[-1]/1e9:.4f} GHz and misses {TARGET/1e9} GHz")
    return float(np.interp(TARGET, freqs, volts))


# ------------------------------------------------------------------------------
# Settling core, oscillator and dividers behavioural
# ------------------------------------------------------------------------------

SETTLE_BLOCKS = ("refbuf", "pfd", "cp", "bias", "lf", "hold", "tspc2")


def control_load(corner, vctrl):
    """Small-signal capacitance that the oscillator hangs on vctrl, at 3 MHz."""
    body = "\n".join([
        f"vdd   vdd  0  {corner.vdd}",
        f"vctrl vctrl 0 dc {vctrl} ac 1",
        "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", f"vb3 b3 0 {corner.vdd}",
        "xbias vdd 0 vbp vbn_div vbn_buf vvar vmid icp ducq4_bias",
        "xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2",
        "xvco vdd 0 vctrl vvar b0 b1 b2 b3 lp ln vbp ducq4_vco",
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


def settle_core(real, curve, load):
    """A core with the oscillator and dividers behavioural, fitted to curve.

    Blocks named in real are transistors; the others are behavioural or, for
    the filter, ideal parts of the same values.
    """
    volts = sorted(curve)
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
              f"xosc vdd vss vctrl fb beh_vcodiv {pairs}",
              ".ends ducq4_settle"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

class Circuit:
    """The loop under test: the transistor core, or a settling core."""

    def __init__(self, band, vctrl, settle=None):
        self.band, self.vctrl, self.settle = band, vctrl, settle
        self.step = "5p" if settle is None else "20p"

    def netlist(self):
        if self.settle is None:
            return core() + "\n" + preset(self.vctrl)
        return (self.settle + "\n" + core().replace("ducq4_core", "ducq4_settle")
                + "\n" + preset(self.vctrl, kick=False))


def divided_phase(corner, circuit, name):
    """Free run with the loop open: the divided clock's edges and the reference's delay."""
    parts = [supplies(corner, circuit.band), reference(corner, 1e-9), circuit.netlist()]
    data = transient(corner, name, parts, circuit.step, CLOSE + 2 * PERIOD,
                     {"fb": "v(xcore.fb)", "ref": "v(xcore.ref)"}, CORE)
    level = corner.vdd / 2
    divided = measure.crossings(data["time"], data["fb"], level, "rise")
    buffered = measure.crossings(data["time"], data["ref"], level, "rise")
    if divided.size < 4 or buffered.size < 1:
        sys.exit("loop: open run shows too few edges")
    return divided, float(buffered[0] - 1e-9)


def closed_loop(corner, circuit, error, cycles, name):
    """Close the loop with the reference error ahead of the divided clock.

    en rises half a period before the first divided edge after CLOSE, so the
    detector's first edge is the reference's and the step is exactly error.
    """
    divided, latency = divided_phase(corner, circuit, name + "_open")
    first = divided[divided > CLOSE][0]
    delay = first - error - latency
    delay -= PERIOD * np.floor((delay - 2e-9) / PERIOD)

    parts = [supplies(corner, circuit.band, enable_at=first - PERIOD / 2),
             reference(corner, delay), circuit.netlist()]
    data = transient(corner, name, parts, circuit.step, CLOSE + cycles * PERIOD,
                     {"ref": "v(xcore.ref)", "fb": "v(xcore.fb)",
                      "vctrl": "v(xcore.vctrl)", "supply": "i(vdd)"}, CORE)
    check_preset(data, circuit.vctrl, RELEASE + PERIOD, CLOSE - PERIOD)
    return data, first - PERIOD / 2


def lock_record(corner, data, enable):
    """Reference edges after en rose and the divided clock's offset at each."""
    level = corner.vdd / 2
    ref = measure.crossings(data["time"], data["ref"], level, "rise")
    fb = measure.crossings(data["time"], data["fb"], level, "rise")
    ref = ref[ref > enable]
    return ref, measure.phase_offsets(ref, fb)


def settled(corner, data, enable, prefix=""):
    """Lock figures over the last 40 reference cycles, printed under prefix, with
    the record they come from."""
    ref, offsets = lock_record(corner, data, enable)
    last = ref[-40:]
    inside = (data["time"] >= last[0]) & (data["time"] <= last[-1])
    figures = measure.lock_figures(offsets, data["vctrl"][inside], *WINDOW)
    report(f"{prefix}initial_error_ps", offsets[0] * 1e12)
    report(f"{prefix}phase_error_ps", figures.phase_error * 1e12)
    report(f"{prefix}drift_ps", figures.drift * 1e12)
    report(f"{prefix}static_offset_ps", figures.mean * 1e12)
    report(f"{prefix}vctrl_final_v", float(np.mean(data["vctrl"][inside])))
    np.savetxt(corner.folder / f"{prefix}offsets.txt", np.column_stack([ref, offsets]))
    return figures, inside, ref, offsets


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

MODEL_ENABLE = 100e-9
COMPARED     = slice(5, 41)


def model_step(corner, band, curve, vctrl):
    """The model's response to the same step, fitted to this corner's blocks and
    to the band's curve as the core measured it."""
    the_fit = model.fit(corner, {band: list(curve.items())}, band, vctrl)
    case = {"reference": REFERENCE, "mode": "step", "band": band, "vctrl0": vctrl,
            "theta0": STEP_ERROR * REFERENCE, "en_at": MODEL_ENABLE,
            "stop": MODEL_ENABLE + (COMPARED.stop + 2) * PERIOD}
    return model.run_case(corner, the_fit, case, "model_step")


def agreement(ref, offsets, enable, record):
    """Largest difference of the two phase records over cycles 5 to 40 after the step."""
    if ref.size < COMPARED.stop:
        raise ValueError(f"the transistor record has {ref.size} cycles, fewer than {COMPARED.stop}")
    times = MODEL_ENABLE + (ref[COMPARED] - enable)
    if times[-1] > record["time"][-1]:
        raise ValueError("the model record ends before cycle 40")
    predicted = np.interp(times, record["time"], record["theta"]) * PERIOD
    return measure.agreement(offsets[COMPARED], predicted, STEP_ERROR)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = Corner("loop")
    band, table = choose_band(corner)
    print(f"band = {band}")
    report("band_vmid_ghz", table[band] / 1e9)

    curve = tuning(corner, band, [corner.vmid - 0.15, corner.vmid + 0.15])
    curve[corner.vmid] = table[band]
    vctrl = control_for_target(curve)
    report("preset_vctrl_v", vctrl)
    try:
        record = model_step(corner, band, curve, vctrl)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"loop: model step: {error}")

    data, enable = closed_loop(corner, Circuit(band, vctrl), STEP_ERROR,
                               SETTLE[corner.name], "closed")
    figures, inside, ref, offsets = settled(corner, data, enable)
    report("locked", figures.locked)
    report("agreement_pct", agreement(ref, offsets, enable, record))
    power = measure.average_power(data["time"][inside], data["supply"][inside], corner.vdd)
    report("power_mw", power * 1e3)
    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", sum(corner.cpu.values()))


LADDER = {
    "behavioural": (),
    "detector":    ("pfd",),
    "pump":        ("pfd", "cp", "bias"),
    "filter":      SETTLE_BLOCKS,
}


def ladder():
    """The loop closed with one group of blocks more on transistors at each step."""
    corner = Corner("loop")
    band, table = choose_band(corner)
    curve = tuning(corner, band, [0.4, 0.625, 0.85, 1.075, 1.3])
    vctrl = control_for_target(curve)
    load = control_load(corner, vctrl)
    for step, real in LADDER.items():
        circuit = Circuit(band, vctrl, settle_core(real, curve, load))
        data, enable = closed_loop(corner, circuit, STEP_ERROR, SETTLE[corner.name], step)
        figures, *_ = settled(corner, data, enable, step + "_")
        report(f"{step}_locked", figures.locked)


if __name__ == "__main__":
    ladder() if sys.argv[1:] == ["ladder"] else main()
