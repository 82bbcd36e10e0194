# ==============================================================================
# noise.py        random-jitter budget of the locked loop
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure
from model import detector_deck
from spice import DIVIDER_INPUT, cpu_seconds, ngspice, printed, stage

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linear

CARRIER          = 4.0e9
RATIO            = 32
BAND             = (100e3, 62.5e6)
REFERENCE_FLOOR  = -150.0
COIL             = 1.5e-9

# Kicks are 6 ps triangles of 5 fC, under 1% of q_max. Two runs take the same
# kicks with opposite signs, so the drift of the starting oscillator and the
# even-order part of the response cancel in their difference. Kicks are four
# cycles apart, about one and a half time constants of the amplitude's
# recovery, and the rest of the recovery is fitted. The last four repeat at
# twice the charge as a check of linearity.
STEP             = 1.25e-12
KICK_CHARGE      = 5e-15
KICK_WIDTH       = 6e-12
KICK_START       = 2.5e-9
KICK_CYCLES      = 4
KICKS            = 16
SCALED_KICKS     = 4
GUARD            = 0.2e-9
HARMONICS        = 3
LINEARITY_LIMIT  = 0.1
INSTANTS         = 12

# Bias noise reaches the tank through the tail, through vvar and through the
# varactor taps, each behind its own filter. Its low-frequency part is taken
# from the frequency pushing of vbp_vco and vvar, measured with offsets of plus
# and minus PUSH in short transients, because held-node currents miss the
# varactors. The filtered taps are held at their unpushed voltages, so the
# vbp_vco figure is the tail's alone, the whole of it above the filters' pole.
# One-sided offsets read a small pushing figure twice too high.
PUSH             = 5e-3
PUSH_STOP        = 6e-9
PUSH_COUNT_FROM  = 3e-9

# Pushing is a frequency difference and runs at 100 steps a cycle. Bench noise
# at tt read -21.45 and -241.3 MHz/V (run noise_tt2) against -21.56 and
# -241.8 at 200 steps a cycle (run noise_tt), in about half the CPU time, on
# the schematic with the extracted divider group.
PUSH_STEP        = 2.5e-12

OFFSETS          = "dec 5 100k 100meg"
OFFSET_POINTS    = 16
SPECTRUM         = np.geomspace(BAND[0], BAND[1], 400)

# ------------------------------------------------------------------------------
# Spectra and loop shaping
# ------------------------------------------------------------------------------

def _rising(values, name):
    array = measure._series(values, name, least=2)
    if np.any(array <= 0) or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be positive and rising")
    return array


def jitter(freqs, ssb_dbc, low=BAND[0], high=BAND[1], carrier=CARRIER):
    """Rms jitter in seconds from a single-sideband phase noise in dBc/Hz,
    integrated over both sidebands from low to high with power-law segments."""
    freqs = _rising(freqs, "freqs")
    level = measure._series(ssb_dbc, "ssb_dbc", least=2)
    if level.size != freqs.size:
        raise ValueError("ssb_dbc must match freqs")
    if not freqs[0] <= low < high <= freqs[-1]:
        raise ValueError(f"the spectrum spans {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")

    return float(np.sqrt(2 * band_area(freqs, 10 ** (level / 10), low, high))
                 / (2 * np.pi * carrier))


def closed_loop(gain, ratio=RATIO):
    """Reference-to-output gain N G / (1 + G) and the oscillator's own
    high-pass 1 / (1 + G), from the open-loop gain G."""
    gain = np.asarray(gain, dtype=complex)
    if gain.ndim != 1 or gain.size < 2 or not np.all(np.isfinite(gain)):
        raise ValueError("the open-loop gain must be a finite series")
    measure._count(ratio, "ratio")
    return ratio * gain / (1 + gain), 1 / (1 + gain)


def on_grid(freqs, values, grid):
    """Log-log interpolation of a positive spectrum onto grid."""
    freqs = _rising(freqs, "freqs")
    values = measure._series(values, "spectrum", least=2)
    if values.size != freqs.size or np.any(values <= 0):
        raise ValueError("a spectrum must be positive and match its freqs")
    if grid[0] < freqs[0] * (1 - 1e-9) or grid[-1] > freqs[-1] * (1 + 1e-9):
        raise ValueError("the spectrum does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(values)))


def gain_on_grid(freqs, gain, grid):
    freqs = _rising(freqs, "freqs")
    gain = np.asarray(gain, dtype=complex)
    level = on_grid(freqs, np.abs(gain), grid)
    phase = np.interp(np.log(grid), np.log(freqs), np.unwrap(np.angle(gain)))
    return level * np.exp(1j * phase)


def dbc(power):
    return 10 * np.log10(power)

# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def half_cycles(time, value):
    """Zero crossings of a differential waveform, both edges in time order,
    with a flag that is 1 on the rising ones."""
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size), np.zeros(falls.size)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    if times.size < 8 or np.any(np.diff(rising) == 0):
        raise ValueError("the waveform does not cross zero once each way a cycle")
    return times, rising


def phase_steps(plus, minus, kicks, guard=GUARD, taus=np.linspace(0.2e-9, 1.6e-9, 29)):
    """Delay of the crossing train caused by each kick, in seconds (positive
    when the crossings come later), from the crossings of two runs kicked with
    opposite charges. Half their difference is fitted with a step and a
    decaying term at each kick; crossings within guard of a kick are left out."""
    plus = measure._edges(plus, "crossing times")
    minus = measure._edges(minus, "crossing times")
    kicks = measure._edges(kicks, "kick times")
    if plus.size != minus.size:
        raise ValueError("the two runs crossed zero a different number of times")
    times, difference = (plus + minus) / 2, (plus - minus) / 2
    if np.any(np.abs(difference) > np.median(np.diff(times)) / 4):
        raise ValueError("the two runs drifted apart by more than an eighth of a cycle")
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise ValueError("every kick must lie inside the crossing train")
    between = np.searchsorted(times, kicks)
    if np.any(np.diff(np.concatenate([[0], between, [times.size]])) < 6):
        raise ValueError("too few crossings between kicks")

    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - KICK_WIDTH) & (times <= kick + guard))
    after = [times > kick for kick in kicks]

    best = None
    for tau in taus:
        columns = [a.astype(float) for a in after]
        columns += [np.where(a, np.exp(-(times - kick) / tau), 0.0) for a, kick in zip(after, kicks)]
        matrix = np.stack(columns, axis=1)[keep]
        solution, _, rank, _ = np.linalg.lstsq(matrix, difference[keep], rcond=None)
        if rank < matrix.shape[1]:
            raise ValueError("the kicks cannot be told apart")
        residual = float(np.sqrt(np.mean((matrix @ solution - difference[keep]) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, solution[:kicks.size], tau)
    return best[1], best[2], best[0]


def isf_samples(plus, minus, rising, kicks, charges, q_max):
    """Phase of each kick in the cycle (0 at a rising zero crossing) and its
    ISF value, from two runs kicked with charges and their opposites. A kick
    that advances the oscillator gives a positive value."""
    charges = measure._series(charges, "charges", least=1)
    kicks = measure._edges(kicks, "kick times")
    rising = measure._series(rising, "edge flags")
    if charges.size != kicks.size or np.any(charges == 0):
        raise ValueError("each kick needs a non-zero charge")
    q_max = measure._number(q_max, "q_max")
    delays, tau, residual = phase_steps(plus, minus, kicks)
    if rising.size != len(plus):
        raise ValueError("edge flags must match the crossing times")

    times = (np.asarray(plus) + np.asarray(minus)) / 2
    rises = times[rising > 0.5]
    period = float(np.median(np.diff(rises)))
    previous = np.searchsorted(rises, kicks) - 1
    if np.any(previous < 0):
        raise ValueError("a kick comes before the first rising crossing")
    phases = 2 * np.pi * ((kicks - rises[previous]) / period % 1.0)
    values = -2 * np.pi * delays / period * q_max / charges
    return phases, values, {"tau": tau, "residual": residual, "period": period}


def largest_gap(phases):
    """Widest stretch of the cycle without a sample, in radians."""
    ordered = np.sort(np.mod(measure._series(phases, "phases", least=2), 2 * np.pi))
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases;
    returns a callable and the fit's rms residual."""
    phases = measure._series(phases, "phases", least=2 * harmonics + 2)
    values = measure._series(values, "values", least=phases.size)
    if values.size != phases.size:
        raise ValueError("values must match phases")

    def basis(x):
        x = np.asarray(x, dtype=float)
        return np.stack([np.ones_like(x)]
                        + [f(n * x) for n in range(1, harmonics + 1) for f in (np.cos, np.sin)],
                        axis=-1)

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    residual = float(np.sqrt(np.mean((basis(phases) @ coefficients - values) ** 2)))
    return (lambda x: basis(x) @ coefficients), residual


def worst_deviation(isf, phases, values):
    """Largest difference of samples from a fitted ISF, as a share of its peak."""
    phases = measure._series(phases, "phases")
    values = measure._series(values, "values", least=phases.size)
    if values.size != phases.size:
        raise ValueError("values must match phases")
    peak = float(np.max(np.abs(isf(np.linspace(0, 2 * np.pi, 720, endpoint=False)))))
    if peak <= 0:
        raise ValueError("the fitted ISF is zero")
    return float(np.max(np.abs(values - isf(phases)))) / peak


def oscillator_ssb(isf, signs, white, low, offsets, q_max):
    """Single-sideband phase noise, linear, of one noise source against offset.

    isf holds the ISF at each of the cycle's instants, signs the sign of the
    source's path into the tank there, white its noise current into the tank
    near the carrier (A^2/Hz, one value an instant) and low the same at each
    offset (instants by offsets). The term near the carrier takes the ISF's
    rms without its mean, which comes from the low-frequency spectrum through
    the mean of the effective ISF."""
    isf = measure._series(isf, "isf", least=4)
    signs = np.sign(measure._series(signs, "signs", least=isf.size))
    white = measure._series(white, "white noise", least=isf.size)
    low = np.asarray(low, dtype=float)
    offsets = _rising(offsets, "offsets")
    if signs.size != isf.size or white.size != isf.size or low.shape != (isf.size, offsets.size):
        raise ValueError("noise samples must have one row an instant")
    if np.any(white < 0) or np.any(low < 0) or not np.all(np.isfinite(low)):
        raise ValueError("a noise density is negative or not finite")

    mean_white = np.mean(isf * signs * np.sqrt(white))
    near = max(float(np.mean(isf ** 2 * white) - mean_white ** 2), 0.0)
    dc = np.mean(isf[:, None] * signs[:, None] * np.sqrt(low), axis=0) ** 2
    return (near + dc) / (8 * np.pi ** 2 * q_max ** 2 * offsets ** 2)

# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path, points=None):
    """Vectors of an ASCII raw file of real data, as name -> array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        rows = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        fields = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(fields, dtype=float).reshape(rows, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII raw file of real vectors") from None
    if points is not None and rows != points:
        raise ValueError(f"{path} holds {rows} points, expected {points}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    return dict(zip(names, table.T))


def device_noise(vectors):
    """Noise density of each device from a noise1 plot in V^2/Hz, keyed by its
    instance path (xvco.xmtail) or, for a resistor, its element path."""
    totals = {}
    for name, values in vectors.items():
        parts = name.split(".")
        if name.startswith("onoise_r.") and len(parts) >= 3:
            if parts[-1].endswith(("_thermal", "_1overf")):
                continue
            key = ".".join(parts[1:])
        elif name.startswith("onoise.m.") and len(parts) >= 4:
            if not parts[-1].startswith("msky130"):
                continue
            key = ".".join(parts[2:-1])
        elif name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum":
            raise ValueError(f"{name}: a noise contribution of a kind not read here")
        else:
            continue
        if "g5v0d10v5" in name:
            raise ValueError(f"{name}: a 5 V nfet is in the noise path, where the kit's "
                             "model gives negative thermal noise")
        totals[key] = totals.get(key, 0) + np.asarray(values, dtype=float) ** 2
    for key, values in totals.items():
        if np.any(values < 0) or not np.all(np.isfinite(values)):
            raise ValueError(f"{key}: noise density negative or not finite")
    if not totals:
        raise ValueError("the noise plot holds no device contributions")
    return totals

# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

GROUPS = (
    ("tank",      ("xcoil.", "xvco.xmsw", "xvco.xrb", "xvco.xmi0", "xvco.xmi1",
                   "xvco.xmi2", "xvco.xmi3")),
    ("pair",      ("xvco.xmpp", "xvco.xmpn")),
    ("tail",      ("xvco.xmtail",)),
    ("bias",      ("xbias.", "xicp", "xvco.xrtg", "xvco.xmbt")),
    ("varbias",   ("xvco.xrv", "xvco.xmilo", "xvco.xmihi", "xvco.xrlo", "xvco.xrhi",
                   "xvco.xrf", "xvco.xmb", "xvco.xmh")),
    ("varactors", ("xvco.xmv",)),
)

# Noise that reaches the tank through the tail changes sign with the pair's
# steering, so its sign at each instant comes from an AC probe on vbp_vco.
STEERED = ("tail",)


# The drawn oscillator's extraction numbers its devices, so each is put in its
# group by its model and the nets it touches, with the filtered lines and the
# ports the only named nets.
FILTERED = ("vbp_f", "vvar_f", "vlo_f", "vhi_f")


def subcircuit(text, cell):
    """Ports and instance lines of a subcircuit in a netlist, continuations
    joined."""
    ports, lines, inside = [], [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            else:
                ports += line[1:].split()
        elif line.lower().startswith(".ends"):
            return ports, lines
        elif line and line[0] not in "*.":
            lines.append(line)
    raise ValueError(f"{cell} is not a whole subcircuit of the netlist")


def subcircuit_lines(text, cell):
    """Instance lines of a subcircuit in a netlist, continuations joined."""
    return subcircuit(text, cell)[1]


def oscillator_devices(text):
    """Source group of each device of ducq4_vco in a netlist, by its lower-case
    instance name."""
    devices = {}
    for line in subcircuit_lines(text, "ducq4_vco"):
        words = line.lower().split()
        if words[0].startswith("c"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_")), None)
        if model is None:
            raise ValueError(f"ducq4_vco: {words[0]} names no kit device")
        devices[words[0]] = (model, words[1:words.index(model)])

    # filter resistors in series chains, grouped by the line each chain ends on
    chains = {}
    def root(net):
        while chains.get(net, net) != net:
            net = chains[net]
        return net
    segments = [name for name, (model, _) in devices.items() if model.endswith("res_high_po_0p35")]
    for name in segments:
        first, second = (root(net) for net in devices[name][1][:2])
        chains[first] = second
    ends = {}
    for name in segments:
        for net in devices[name][1][:2]:
            if net in ("vbp_vco", "vvar", "vvar_lo", "vvar_hi") or net.endswith(FILTERED):
                ends.setdefault(root(net), set()).add(net)

    groups = {}
    for name, (model, nets) in devices.items():
        if "cap_mim" in model:
            continue
        if model.endswith("res_high_po_0p35"):
            line = ends.get(root(nets[0]), set())
            if not line:
                raise ValueError(f"ducq4_vco: filter resistor {name} ends on no bias line")
            tail = any(net == "vbp_vco" or net.endswith("vbp_f") for net in line)
            groups[name] = "bias" if tail else "varbias"
        elif "res_high_po" in model:
            if any(net == "vbp_vco" or net.endswith("vbp_f") for net in nets[:2]):
                groups[name] = "bias"
            elif any(net.endswith(FILTERED) or "vvar" in net for net in nets[:2]):
                groups[name] = "varbias"
            else:
                groups[name] = "tank"
        elif "fet" in model:
            drain, gate, source, bulk = nets[:4]
            if "lvt" in model:
                tail = any(net == "vbp_vco" or net.endswith("vbp_f") for net in (drain, source))
                groups[name] = "bias" if tail else "varbias"
            elif drain == source == bulk == "vctrl":
                groups[name] = "varactors"
            elif gate in ("lp", "ln") and {drain, source} & {"lp", "ln"}:
                groups[name] = "pair"
            elif gate.endswith("vbp_f"):
                groups[name] = "tail"
            elif gate == "vbp_vco" or gate == "hold":
                groups[name] = "varbias"
            elif gate.startswith("band"):
                groups[name] = "tank"
            else:
                raise ValueError(f"ducq4_vco: transistor {name} fits no source group")
        else:
            raise ValueError(f"ducq4_vco: {name} is a {model}, which no source group takes")
    return groups


def group_of(device, drawn=None):
    """Source group of a noisy device: by its schematic name, or for the
    drawn oscillator by the groups that oscillator_devices gives."""
    for group, prefixes in GROUPS:
        if device.startswith(prefixes):
            return group
    parts = device.split(".")
    if drawn and parts[0] == "xvco" and len(parts) > 1 and parts[1] in drawn:
        return drawn[parts[1]]
    raise ValueError(f"{device}: a noisy device in no source group")


def filtered_nodes(text):
    """Probe names of the oscillator's four filtered lines, whether the
    oscillator is a schematic or an extraction that prefixes them."""
    nets = {net for line in subcircuit_lines(text, "ducq4_vco") for net in line.lower().split()[1:]}
    nodes = {}
    for key, name in zip(("vbp", "vvar", "lo", "hi"), FILTERED):
        found = sorted(net for net in nets if net == name or net.endswith("." + name))
        if len(found) != 1:
            raise ValueError(f"ducq4_vco: {len(found)} nets named {name}")
        nodes[key] = f"xvco.{found[0]}"
    return nodes


def oscillator_parts(corner, band, vctrl, vbp_offset=0.0, vvar_offset=0.0):
    """Supplies, bias, band word, oscillator and coil, as in the core, with
    probes on the tail and varactor bias lines."""
    vdd = corner.vdd
    words = "\n".join(f"vb{k}    band{k}  0      {vdd * ((band >> k) & 1)}" for k in range(4))
    return f"""
vdd    vdd    0      {vdd}
xbias  vdd    0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp   icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
vctrl  vctrl  0      {vctrl}
{words}
vprobe vbpt   vbp    dc {vbp_offset} ac 1
vvprob vvart  vvar   dc {vvar_offset}
xvco   vdd    0      vctrl  vvart  band0  band1  band2  band3  lp  ln  vbpt 0  ducq4_vco
xcoil  lp     ln     0      ducq4_coil"""


# The two divide-by-16s behind the feed buffers are stood in for by their
# clock input. They draw no figure here, and their 2 GHz edges took half of
# each oscillator run's CPU time.
LOADS = f"""

* divider group and its loads, as in bench osc
xquad  vdd    0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+      outfb  outdm  ducq4_quad
cli    outi   0      100f
clib   outib  0      100f
clq    outq   0      100f
clqb   outqb  0      100f
cdivfb outfb  0      {DIVIDER_INPUT}
cdivdm outdm  0      {DIVIDER_INPUT}
"""


def pushing(corner, band, vctrl, text):
    """Frequency change per volt on the tail bias line (vbp_vco) and on the
    varactor bias line (vvar), from a transient at each offset, with the
    filtered taps held at their unpushed voltages."""
    nodes = filtered_nodes(text)
    body = oscillator_parts(corner, band, vctrl) + LOADS + f"""
.control
set num_threads=1
op
""" + "\n".join(f'let tap = v({nodes[tap]})\necho "tap_{tap} = $&tap"' for tap in TAPS) + "\n.endc"
    taps = printed(ngspice(corner, "noise_push_taps", body), [f"tap_{tap}" for tap in TAPS])
    held = " ".join(f"v({nodes[tap]})={taps[f'tap_{tap}']:.6f}" for tap in TAPS)

    runs = {"vbp_up": (PUSH, 0.0), "vbp_down": (-PUSH, 0.0),
            "vvar_up": (0.0, PUSH), "vvar_down": (0.0, -PUSH)}
    frequency = {}
    for name, (vbp_offset, vvar_offset) in runs.items():
        body = oscillator_parts(corner, band, vctrl, vbp_offset, vvar_offset) + LOADS + f"""
.ic v(lp)=0.05 v(ln)=-0.05 {held}

.control
set num_threads=1
tran {PUSH_STEP} {PUSH_STOP} 0 {PUSH_STEP}
let vd = v(lp) - v(ln)
wrdata out.txt vd
.endc"""
        folder = ngspice(corner, f"noise_push_{name}", body)
        data = measure.read_columns(folder / "out.txt", ["vd"])
        rises = measure.crossings(data["time"], data["vd"], 0.0, "rise")
        rises = rises[rises > PUSH_COUNT_FROM]
        if rises.size < 8:
            raise ValueError(f"push run {name}: the oscillator gave {rises.size} cycles")
        frequency[name] = (rises.size - 1) / (rises[-1] - rises[0])
    return {name: (frequency[f"{name}_up"] - frequency[f"{name}_down"]) / (2 * PUSH)
            for name in ("vbp", "vvar")}


def kick_times(period):
    """Kick starts and charges. Each kick is a whole number of cycles after the
    last plus a van der Corput share of a cycle, which spreads the phases even
    when the period is a little off."""
    count = KICKS + SCALED_KICKS
    shares = np.zeros(count)
    for k in range(count):
        digit, base, value = k, 0.5, 0.0
        while digit:
            value += base * (digit & 1)
            digit >>= 1
            base /= 2
        shares[k] = value
    starts = KICK_START + (np.arange(count) * KICK_CYCLES + shares) * period
    charges = np.where(np.arange(count) < KICKS, KICK_CHARGE, 2 * KICK_CHARGE)
    return starts, charges


def kicked_run(corner, band, vctrl, name, charges, starts):
    """One transient of the loaded oscillator with charge kicks into the tank."""
    peaks = 2 * charges / KICK_WIDTH
    points = " ".join(f"{t:.7e} 0 {t + KICK_WIDTH / 2:.7e} {peak:.6e} {t + KICK_WIDTH:.7e} 0"
                      for t, peak in zip(starts, peaks))
    stop = starts[-1] + KICK_CYCLES / CARRIER
    body = oscillator_parts(corner, band, vctrl) + LOADS + f"""

* kicks from ln into lp
ikick  ln     lp     pwl(0 0 {points})

.ic v(lp)=0.05 v(ln)=-0.05

.control
set num_threads=1
tran {STEP} {stop:.7e} 0 {STEP}
let vd = v(lp) - v(ln)
wrdata out.txt vd v(lp) v(ln)
.endc"""
    folder = ngspice(corner, name, body)
    return measure.read_columns(folder / "out.txt", ["vd", "lp", "ln"])


def isf_runs(corner, band, vctrl):
    starts, charges = kick_times(1 / CARRIER)
    plus = kicked_run(corner, band, vctrl, "noise_kicks_plus", charges, starts)
    minus = kicked_run(corner, band, vctrl, "noise_kicks_minus", -charges, starts)
    return plus, minus, starts + KICK_WIDTH / 2, charges


def isf_from_runs(plus, minus, kicks, charges):
    time, vd = plus["time"], plus["vd"]
    tail = time > time[-1] - 1e-9
    swing = (vd[tail].max() - vd[tail].min()) / 2
    times_plus, rising = half_cycles(time, vd)
    times_minus, rising_minus = half_cycles(minus["time"], minus["vd"])
    count = min(times_plus.size, times_minus.size)
    if np.any(rising[:count] != rising_minus[:count]):
        raise ValueError("the two kicked runs do not start on the same edge")
    times_plus, times_minus, rising = times_plus[:count], times_minus[:count], rising[:count]
    period = float(np.median(np.diff(times_plus[rising > 0.5][-8:])))
    q_max = swing / ((2 * np.pi / period) ** 2 * COIL)
    phases, values, fit = isf_samples(times_plus, times_minus, rising, kicks, charges, q_max)

    single = np.abs(charges) == np.abs(charges).min()
    gap = largest_gap(phases[single])
    if gap > 2 * np.pi / 5:
        raise ValueError(f"the kicks leave {np.degrees(gap):.0f} degrees of the cycle unsampled")
    isf, residual = fourier_fit(phases[single], values[single])
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    peak = float(np.max(np.abs(isf(grid))))
    linearity = worst_deviation(isf, phases[~single], values[~single])
    if linearity > LINEARITY_LIMIT:
        raise ValueError(f"kicks of twice the charge differ from the ISF by {linearity:.1%} "
                         "of its peak")

    # instants of the last full cycle
    rises = times_plus[(rising > 0.5) & (times_plus < time[-1] - period)]
    instants = rises[-1] + np.arange(INSTANTS) / INSTANTS * period
    held = {name: np.interp(instants, time, plus[name]) for name in ("lp", "ln")}
    return {
        "isf":       isf,
        "phases":    phases,
        "values":    values,
        "rms":       float(np.sqrt(np.mean(isf(grid) ** 2))),
        "dc":        float(np.mean(isf(grid))),
        "residual":  residual / peak,
        "linearity": linearity,
        "period":    period,
        "swing":     float(swing),
        "q_max":     float(q_max),
        "tau":       fit["tau"],
        "fit_rms":   fit["residual"],
        "instants":  2 * np.pi * np.arange(INSTANTS) / INSTANTS,
        "lp":        held["lp"],
        "ln":        held["ln"],
    }


TAPS = ("lo", "hi")


def held_noise(corner, band, vctrl, lp, ln, frequency, text):
    """Noise current into the tank at each held instant, device by device:
    at the carrier, at the offsets, and the sign of the path through the tail;
    then the noise voltage on the varactor bias nodes, device by device."""
    count = len(lp)
    probes = filtered_nodes(text)
    lines = []
    # A swept noise analysis leaves two plots and a single-point one leaves one.
    for k in range(count):
        lines += [f"alter vhp dc = {lp[k]:.6f}",
                  f"alter vhn dc = {ln[k]:.6f}",
                  "op",
                  f"noise v(out) vprobe {OFFSETS} 1",
                  f"setplot noise{3 * k + 1}",
                  f"write low_{k}.raw all",
                  f"noise v(out) vprobe lin 1 {frequency:.6e} {frequency:.6e} 1",
                  f"setplot noise{3 * k + 3}",
                  f"write white_{k}.raw all",
                  f"ac lin 1 {BAND[0]:.6e} {BAND[0]:.6e}",
                  "let steer = real(v(out))",
                  f'echo "steer_{k} = $&steer"']
    for k, node in enumerate(probes):
        lines += [f"noise v({probes[node]}) vprobe {OFFSETS} 1",
                  f"setplot noise{3 * count + 2 * k + 1}",
                  f"write node_{node}.raw all"]
    body = oscillator_parts(corner, band, vctrl) + f"""

* tank held at the instant's voltages; out reads half the difference of
* the currents into lp and ln, 1 V/A
vhp    hp     0      0
vsp    hp     lp     0
vhn    hn     0      0
vsn    hn     ln     0
hdp    dp     0      vsp    0.5
hdn    out    dp     vsn    -0.5

.control
set num_threads=1
set filetype=ascii
""" + "\n".join(lines) + "\n.endc"
    folder = ngspice(corner, "noise_held", body)
    steer = printed(folder, [f"steer_{k}" for k in range(count)])

    low, white, offsets = [], [], None
    for k in range(count):
        vectors = read_raw(folder / f"low_{k}.raw", points=OFFSET_POINTS)
        offsets = vectors["frequency"]
        low.append(device_noise(vectors))
        white.append({d: float(v[0]) for d, v in device_noise(read_raw(folder / f"white_{k}.raw",
                                                                          points=1)).items()})
    nodes = {node: device_noise(read_raw(folder / f"node_{node}.raw", points=OFFSET_POINTS))
             for node in probes}
    return offsets, low, white, np.array([steer[f"steer_{k}"] for k in range(count)]), nodes


def oscillator_noise(corner, band, vctrl, kvco):
    """Free-running single-sideband phase noise of each source group."""
    text = Path(corner.netlist).read_text()
    with stage(corner.bench, "kicked runs"):
        isf = isf_from_runs(*isf_runs(corner, band, vctrl))
    with stage(corner.bench, "held instants"):
        offsets, low, white, steer, nodes = held_noise(corner, band, vctrl, isf["lp"], isf["ln"],
                                                       1 / isf["period"], text)
    if not np.any(steer):
        raise ValueError("the tail's path into the tank reads zero at every instant")
    with stage(corner.bench, "pushing"):
        push = pushing(corner, band, vctrl, text)

    # injection into the tank, weighted by the ISF
    gamma = isf["isf"](isf["instants"])
    devices = sorted(set().union(*low))
    drawn = oscillator_devices(text)
    spectra = {group: np.zeros(offsets.size) for group, _ in GROUPS}
    for device in devices:
        group = group_of(device, drawn)
        signs = np.sign(steer) if group in STEERED else np.ones(steer.size)
        slow = [low[k].get(device, np.zeros(offsets.size)) for k in range(steer.size)]

        # The bias block's slow noise is counted through the pushing below.
        if group == "bias":
            slow = np.zeros((steer.size, offsets.size))
        spectra[group] += oscillator_ssb(
            gamma, signs, [white[k].get(device, 0.0) for k in range(steer.size)],
            slow, offsets, isf["q_max"])

    # Bias noise on the tail's filtered gate, and every device's noise on the
    # filtered vvar and taps. The taps move their varactor groups, each bounded
    # by the oscillator gain less the share that vvar's group takes. Paths that
    # share a bias device are added as powers, which ignores their correlation.
    side = max(abs(kvco) - abs(push["vvar"]), 0.0)
    total = {node: sum(densities.values()) for node, densities in nodes.items()}
    spectra["bias"] += (push["vbp"] / offsets) ** 2 * total["vbp"] / 2
    spectra["varbias"] += ((push["vvar"] / offsets) ** 2 * total["vvar"]
                           + (side / offsets) ** 2 * sum(total[tap] for tap in TAPS)) / 2

    isf.update({"push_vbp": push["vbp"], "push_vvar": push["vvar"], "push_side": side})
    return offsets, spectra, isf


# ------------------------------------------------------------------------------
# Pump, reset pulse and filter
# ------------------------------------------------------------------------------

def pump_noise(corner, vctrl):
    """Output current noise of the pump with up and down both on, into cpout
    held at vctrl, and its output resistance with both off."""
    vdd = corner.vdd
    body = f"""
vdd    vdd    0      {vdd}
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
vup    up     0      {vdd}
vupb   upb    0      0
vdn    dn     0      {vdd}
vdnb   dnb    0      0
xcp    vdd    0      up upb dn dnb cpout icp  ducq4_cp
vhold  held   0      {vctrl}
vsense held   cpout  0
hout   out    0      vsense 1
vnin   nin    0      dc 0 ac 1
rnin   nin    0      1k noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(out) vnin {OFFSETS} 1
setplot noise1
write pump.raw all
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
op
let leak = i(vsense)
set leak = "$&leak"
alter vhold dc = {vctrl + 0.01}
op
let rout = 0.01 / abs(i(vsense) - $leak)
echo "rout = $&rout"
.endc"""
    folder = ngspice(corner, "noise_pump", body)
    vectors = read_raw(folder / "pump.raw")
    density = vectors["onoise_spectrum"] ** 2
    device_noise(vectors)
    return vectors["frequency"], density, printed(folder, ["rout"])["rout"]


def reset_width(corner, reference=CARRIER / RATIO):
    """Mean width of the up and down pulses with the detector's inputs in
    phase, from the detector driving the pump and filter."""
    vdd, period = corner.vdd, 1 / reference
    analysis = f"tran 1p {2e-9 + 4 * period} 0 5p\nwrdata out.txt v(up) v(dn)"
    folder = ngspice(corner, "noise_reset", detector_deck(corner, reference, analysis))
    data = measure.read_columns(folder / "out.txt", ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(data["time"], data[name], vdd / 2, "rise")
        falls = measure.crossings(data["time"], data[name], vdd / 2, "fall")
        rises = rises[rises > 2e-9 + period]
        if rises.size < 2:
            raise ValueError(f"{name} pulses: too few after the first cycle")
        ends = falls[np.searchsorted(falls, rises[:2])]
        widths.append(ends - rises[:2])
    width = float(np.mean(widths))
    if not 10e-12 < width < period / 4:
        raise ValueError(f"reset pulse width unreadable: {width}")
    return width


def filter_noise(corner, rout, load):
    """Noise at vctrl from R1 and R3 with the pump's off-state resistance on
    cpout and the oscillator's capacitance on vctrl."""
    body = f"""
xlf    cpout  vctrl  0  ducq4_lf
rout   cpout  0      {rout:.6e} noisy=0
cvco   vctrl  0      {load:.6e}
vnin   nin    0      dc 0 ac 1
rnin   nin    0      1k noisy=0

.control
set num_threads=1
set filetype=ascii
noise v(vctrl) vnin {OFFSETS} 1
setplot noise1
write filter.raw all
.endc"""
    folder = ngspice(corner, "noise_filter", body)
    vectors = read_raw(folder / "filter.raw")
    devices = device_noise(vectors)
    parts = {"r1": 0.0, "r3": 0.0}
    for device, density in devices.items():
        for name in parts:
            if device.startswith(f"xlf.x{name}."):
                parts[name] = parts[name] + density
                break
        else:
            raise ValueError(f"{device}: a noisy device in the filter other than R1 and R3")
    if any(np.isscalar(value) for value in parts.values()):
        raise ValueError("R1 or R3 gave no noise")
    return vectors["frequency"], parts

# ------------------------------------------------------------------------------
# Dividers and buffers
# ------------------------------------------------------------------------------

# Each edge-setting stage is taken at its crossing. One transient of the
# loaded oscillator and the extracted group gives the crossings. The group's
# inner nodes are unnamed in the extraction, so schematic copies driven by
# ideal copies of the tank and of the extracted latch outputs give the inner
# stages' crossings, and a schematic divide-by-16 on a copy of the extracted
# fbclk gives its own. Slopes are read on the extraction wherever it names the
# node. Each stage is then held in an open copy of its cell, its inputs at
# their crossing voltages and its outputs forced to the crossing by the current
# that charges them there, and a .noise of its output gives its voltage noise.
#
# The held point integrates noise over the node's own time constant rather
# than over the edge, so it reads high for a fast edge. On one phase buffer
# driven by a 2 GHz sine, with seeded white noise currents at its stage
# outputs, it read 16 to 17% above the edge-time sigma of a transient over 200
# edges (a scratch run, not kept). The copies carry no wire capacitance,
# stages are added as powers, and the bias lines are held noiseless.
EDGE_STOP        = 13e-9
EDGE_SETTLE      = 4e-9
EDGE_MARGIN      = 0.5e-9
EDGE_OFFSETS     = "dec 10 10k 100g"
EDGE_POINTS      = 71
TAIL_LIMIT       = 0.05
FORCE_TOLERANCE  = 2e-3

# The drawn group adds about 42 fF of wire to each latch output, and two phase
# buffers and a feed buffer add about 18 fF of gates.
LATCH_LOAD       = "60f"
PHASE_LOAD       = "100f"
FB_LOAD          = "6f"

# Stage, path, copy, output nodes, held inputs and the edges that matter.
# The divide-by-16 chain is the one that sets a rising fb edge.
STAGES = (
    ("latch_master",  "latch",  "div2",  ("ip", "in"), ("ckp", "ckn", "qp", "qn"), ("rise", "fall")),
    ("latch_slave",   "slave",  "div2",  ("qp", "qn"), ("ckp", "ckn", "ip", "in"), ("rise", "fall")),
    ("phase_pair",    "phase",  "phase", ("ap",),      ("inp", "inn"),             ("rise", "fall")),
    ("phase_slicer",  "phase",  "phase", ("ya",),      ("xa",),                    ("rise", "fall")),
    ("phase_second",  "phase",  "phase", ("za",),      ("ya", "zb"),               ("rise", "fall")),
    ("phase_driver",  "phase",  "phase", ("out",),     ("za",),                    ("rise", "fall")),
    ("feed_pair",     "feed",   "feed",  ("an",),      ("inp", "inn"),             ("rise", "fall")),
    ("feed_slicer",   "feed",   "feed",  ("y",),       ("x",),                     ("rise", "fall")),
    ("feed_second",   "feed",   "feed",  ("z",),       ("y",),                     ("rise", "fall")),
    ("feed_driver",   "feed",   "feed",  ("out",),     ("z",),                     ("rise", "fall")),
    ("count_b1",      "feed",   "count", ("b1",),      ("a1", "clk"),              ("fall",)),
    ("count_q1",      "feed",   "count", ("q1",),      ("b1", "clk"),              ("rise",)),
    ("count_b2",      "feed",   "count", ("b2",),      ("a2", "q1"),               ("fall",)),
    ("count_q2",      "feed",   "count", ("q2",),      ("b2", "q1"),               ("rise",)),
    ("count_b3",      "feed",   "count", ("b3",),      ("a3", "q2"),               ("fall",)),
    ("count_q3",      "feed",   "count", ("q3",),      ("b3", "q2"),               ("rise",)),
    ("count_b4",      "feed",   "count", ("b4",),      ("a4", "q3"),               ("fall",)),
    ("count_q4",      "feed",   "count", ("q4",),      ("b4", "q3"),               ("rise",)),
    ("count_o5",      "feed",   "count", ("o5",),      ("q4",),                    ("fall",)),
    ("count_out",     "feed",   "count", ("out",),     ("o5",),                    ("rise",)),
)

# Copy, cell, transient instance, ports in order, loads on ports, and the
# extracted vector that gives a named output's slope.
COPIES = {
    "div2":  ("ducq4_div2",  "xd2",  ("vdd", "vss", "lp", "ln", "ip", "in", "qp", "qn", "vbn_div"),
              {"ip": LATCH_LOAD, "in": LATCH_LOAD, "qp": LATCH_LOAD, "qn": LATCH_LOAD},
              {"ip": "xquad.ip", "in": "xquad.in", "qp": "xquad.qp", "qn": "xquad.qn"}),
    "phase": ("ducq4_phbuf", "xph",  ("vdd", "vss", "inp", "inn", "out", "vbn_buf"),
              {"out": PHASE_LOAD}, {"out": "outi"}),
    "feed":  ("ducq4_fbbuf", "xfd",  ("vdd", "vss", "inp", "inn", "out", "vbn_buf"),
              {"out": DIVIDER_INPUT}, {"out": "outfb"}),
    "count": ("ducq4_div16", "xcnt", ("vdd", "vss", "clk", "out"),
              {"out": FB_LOAD}, {"clk": "outfb"}),
}

# Inputs of each copy. Those that a stage does not hold are still held at
# their crossing voltages, because a gate or a coupling cap left open makes the
# operating point singular.
COPY_INPUTS = {"div2": ("lp", "ln"), "phase": ("inp", "inn"), "feed": ("inp", "inn"),
               "count": ("clk",)}

# Edges a second that sample each path.
PATH_RATES = {"latch": CARRIER / 2, "slave": CARRIER / 2, "phase": CARRIER / 2,
              "feed": CARRIER / RATIO}


def open_cell(netlist_text, cell, nodes, name=None):
    """Copy of a subcircuit from a netlist with inner nodes added to its ports,
    so that a bench can hold them."""
    ports, body = subcircuit(netlist_text, cell)
    used = {field for line in body if line[:1].lower() in "xmrc" for field in line.split()[1:]}
    for node in nodes:
        if node in ports:
            raise ValueError(f"{cell}: {node} is already a port")
        if node not in used:
            raise ValueError(f"{cell}: no node {node}")
    name = name or f"{cell}_open"
    text = "\n".join([f".subckt {name} {' '.join(ports + list(nodes))}"] + body + [f".ends {name}"])
    return text, ports + list(nodes)


def edge_slopes(time, value, level, edge):
    """Crossing times of value through level on one edge and the slope there
    in V/s, from the samples either side."""
    time, value = measure._waveform(time, value, "value")
    level = measure._number(level, "level")
    times = measure.crossings(time, value, level, edge)
    index = np.searchsorted(time, times, side="right") - 1
    index = np.clip(index, 0, time.size - 2)
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    if np.any(slopes == 0) or not np.all(np.isfinite(slopes)):
        raise ValueError("a crossing has no slope")
    return times, slopes


def last_before(times, limit, name):
    times = np.asarray(times, dtype=float)
    earlier = times[times < limit]
    if earlier.size == 0:
        raise ValueError(f"{name}: no crossing before {limit * 1e9:.3f} ns")
    return float(earlier[-1])


def band_area(freqs, density, low=None, high=None):
    """Integral of a positive density over low to high with power-law segments."""
    freqs = _rising(freqs, "freqs")
    density = measure._series(density, "density", least=2)
    if density.size != freqs.size or np.any(density <= 0):
        raise ValueError("a density must be positive and match its freqs")
    low = freqs[0] if low is None else low
    high = freqs[-1] if high is None else high
    if not freqs[0] <= low < high <= freqs[-1]:
        raise ValueError("the band lies outside the spectrum")
    grid = np.unique(np.concatenate([[low, high], freqs[(freqs > low) & (freqs < high)]]))
    power = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))
    f1, f2, p1 = grid[:-1], grid[1:], power[:-1]
    slope = np.log(power[1:] / p1) / np.log(f2 / f1)
    flat = np.abs(slope + 1) < 1e-9
    ratio = np.where(flat, 1.0, slope + 1)
    return float(np.sum(np.where(flat, p1 * f1 * np.log(f2 / f1),
                                 p1 * f1 / ratio * ((f2 / f1) ** ratio - 1))))


def edge_time_noise(freqs, density, slope, rate, grid=SPECTRUM):
    """One-sided density of an edge's time noise (s^2/Hz) on grid and its
    variance per edge (s^2), from the output voltage noise held at the
    crossing, the slope there and the rate of the edges that sample it.

    Noise below half the rate enters as it is. The rest, with the roll-off
    beyond the last point taken as 1/f^2, folds evenly into the band below
    half the rate."""
    freqs = _rising(freqs, "freqs")
    slope = abs(measure._number(slope, "slope"))
    rate = measure._number(rate, "rate")
    if slope == 0 or rate <= 0:
        raise ValueError("slope and rate must be non-zero")
    if grid[-1] > rate / 2 * (1 + 1e-9) or freqs[-1] < rate:
        raise ValueError("the spectrum must reach past the rate, the grid stay under half of it")
    tail = density[-1] * freqs[-1]
    above = band_area(freqs, density, rate / 2) + tail
    if tail > TAIL_LIMIT * above:
        raise ValueError(f"the noise still holds {tail / above:.0%} of its power at "
                         f"{freqs[-1]:.3g} Hz")
    variance = (band_area(freqs, density) + tail) / slope ** 2
    spectrum = (on_grid(freqs, density, grid) + above / (rate / 2)) / slope ** 2
    return spectrum, variance


def worst_edge(spectra):
    """Edge whose time noise integrates to the most over the band, from a
    mapping of edge to (spectrum, variance)."""
    if not spectra:
        raise ValueError("no edges to choose from")
    areas = {edge: band_area(SPECTRUM, values[0]) for edge, values in spectra.items()}
    return max(areas, key=areas.get)


def port_net(port, prefix):
    """Net of a copy's port: supplies and bias lines are shared, the rest
    take the copy's prefix."""
    shared = {"vdd": "vdd", "vss": "0", "vbn_div": "vbndiv", "vbn_buf": "vbnbuf"}
    return shared.get(port, f"{prefix}_{port}")


def edge_probes():
    """Transient vectors by name: every stage's outputs and held inputs in its
    copy, and the extracted vectors that give named slopes."""
    probes = {}
    for copy, (_, instance, ports, _, named) in COPIES.items():
        nodes = set()
        for _, _, owner, outputs, held, _ in STAGES:
            if owner == copy:
                nodes.update(outputs + held)
        nodes.update(COPY_INPUTS[copy])
        for node in sorted(nodes):
            probes[f"{copy}.{node}"] = (f"v({copy}_{node})" if node in ports
                                        else f"v({instance}.{node})")
        for node, vector in named.items():
            probes[f"named.{copy}.{node}"] = f"v({vector})"
    probes["vbn_div"] = "v(vbndiv)"
    probes["vbn_buf"] = "v(vbnbuf)"
    return probes


def edge_run(corner, band, vctrl):
    """Transient of the loaded oscillator and extracted group with the copies."""
    lines = []
    for copy, (cell, instance, ports, loads, _) in COPIES.items():
        nets = [port_net(port, copy) for port in ports]
        lines.append(f"{instance:6} {' '.join(nets)}  {cell}")
        lines += [f"c{copy}_{port}  {copy}_{port}  0  {load}" for port, load in loads.items()]

    # ideal copies of the tank, the extracted latch outputs and fbclk
    sources = {"div2_lp": "lp", "div2_ln": "ln",
               "phase_inp": "xquad.ip", "phase_inn": "xquad.in",
               "feed_inp": "xquad.ip", "feed_inn": "xquad.in", "count_clk": "outfb"}
    lines += [f"e{net}  {net}  0  {node}  0  1" for net, node in sources.items()]
    probes = edge_probes()
    body = oscillator_parts(corner, band, vctrl) + LOADS + "\n* copies\n" + "\n".join(lines) + f"""

.ic v(lp)=0.05 v(ln)=-0.05

.control
set num_threads=1
tran {STEP} {EDGE_STOP} 0 {STEP}
wrdata out.txt {' '.join(probes.values())}
.endc"""
    folder = ngspice(corner, "noise_divider_edges", body)
    return measure.read_columns(folder / "out.txt", list(probes))


def stage_crossings(data):
    """Crossing of each stage and edge: its time, slope and the voltages of
    its held inputs and outputs there."""
    missing = [name for name in ["time"] + list(edge_probes()) if name not in data]
    if missing:
        raise ValueError(f"the edge run lacks {', '.join(missing[:3])}")
    time = data["time"]
    steady = time > EDGE_SETTLE
    found, anchors = {}, {}

    def waveform(copy, outputs, named=False):
        prefix = f"named.{copy}." if named else f"{copy}."
        values = [data[prefix + node] for node in outputs]
        return values[0] - values[1] if len(values) == 2 else values[0]

    # The divide-by-16 chain runs backwards from its last rising output edge.
    for stage, path, copy, outputs, held, edges in reversed(STAGES):
        named = all(f"named.{copy}.{node}" in data for node in outputs)
        value = waveform(copy, outputs)
        level = 0.0 if len(outputs) == 2 else (value[steady].max() + value[steady].min()) / 2
        limit = anchors.get(copy, time[-1] - EDGE_MARGIN)
        for edge in edges:
            times, _ = edge_slopes(time, value, level, edge)
            when = last_before(times[times > EDGE_SETTLE], limit, f"{stage} {edge}")
            if named:
                reading = waveform(copy, outputs, named=True)
                named_level = 0.0 if len(outputs) == 2 else \
                    (reading[steady].max() + reading[steady].min()) / 2
                named_times, named_slopes = edge_slopes(time, reading, named_level, edge)
                slope = named_slopes[np.argmin(np.abs(named_times - when))]
            else:
                slope = edge_slopes(time, value, level, edge)[1][np.argmin(np.abs(times - when))]
            voltages = {node: float(np.interp(when, time, data[f"{copy}.{node}"]))
                        for node in dict.fromkeys(outputs + held + COPY_INPUTS[copy])}
            found[(stage, edge)] = {"time": when, "slope": float(slope), "voltages": voltages}
            if copy == "count":
                anchors[copy] = when
    bias = {name: float(np.interp(time[-1] - EDGE_MARGIN, time, data[name]))
            for name in ("vbn_div", "vbn_buf")}
    return found, bias


def held_stage_deck(corner, crossings, bias, keys, currents=None):
    """Stages at their edges in one deck, each in its own open copy of its cell
    with its inputs held. Outputs are held by voltage sources or, given the
    currents that those sources carried, forced by those currents."""
    text = Path(corner.netlist).read_text()
    order = [entry[0] for entry in STAGES]
    inner = {copy: tuple(sorted({node for _, _, owner, outputs, held, _ in STAGES if owner == copy
                                 for node in outputs + held if node not in ports}))
             for copy, (_, _, ports, _, _) in COPIES.items()}
    copies = sorted({STAGES[order.index(stage)][2] for stage, _ in keys.values()})
    cells = [open_cell(text, COPIES[copy][0], inner[copy])[0] for copy in copies]

    lines = []
    for k, key in keys.items():
        _, _, copy, outputs, held, _ = STAGES[order.index(key[0])]
        cell, _, ports, loads, _ = COPIES[copy]
        nets = [port_net(port, f"s{k}") for port in ports + inner[copy]]
        lines.append(f"xs{k}  {' '.join(nets)}  {cell}_open")
        lines += [f"cs{k}_{port}  s{k}_{port}  0  {load}" for port, load in loads.items()]
        voltages = crossings[key]["voltages"]
        inputs = tuple(node for node in COPY_INPUTS[copy] if node not in held + outputs)
        lines += [f"vs{k}_{node}  s{k}_{node}  0  {voltages[node]:.6f}" for node in held + inputs]
        for node in outputs:
            if currents is None:
                lines.append(f"vs{k}_{node}  s{k}_{node}  0  {voltages[node]:.6f}")
            else:
                lines.append(f"is{k}_{node}  s{k}_{node}  0  {currents[(k, node)]:.6e}")
                lines.append(f".nodeset v(s{k}_{node})={voltages[node]:.6f}")
    return "\n".join(cells) + f"""

vdd    vdd    0      {corner.vdd}
vbd    vbndiv 0      {bias['vbn_div']:.6f}
vbb    vbnbuf 0      {bias['vbn_buf']:.6f}
vnin   nin    0      dc 0 ac 1
rnin   nin    0      1k noisy=0
""" + "\n".join(lines)


def held_stage_noise(corner, crossings, bias):
    """Output voltage noise of each stage at each edge, device by device, with
    its inputs held at the crossing and its outputs forced there by the
    currents that charge their capacitance at that instant."""
    order = [entry[0] for entry in STAGES]
    keys = dict(enumerate(sorted(crossings, key=lambda key: (order.index(key[0]), key[1]))))
    outputs = {k: STAGES[order.index(key[0])][3] for k, key in keys.items()}

    # currents into the outputs held at their crossings, every stage at once
    names = [f"i_{k}_{node}" for k, nodes in outputs.items() for node in nodes]
    prints = []
    for k, nodes in outputs.items():
        for node in nodes:
            prints += [f"let i_{k}_{node} = i(vs{k}_{node})", f'echo "i_{k}_{node} = $&i_{k}_{node}"']
    body = held_stage_deck(corner, crossings, bias, keys) + \
        "\n\n.control\nset num_threads=1\nop\n" + "\n".join(prints) + "\n.endc"
    read = printed(ngspice(corner, "noise_divider_hold", body), names)
    currents = {(k, node): read[f"i_{k}_{node}"] for k, nodes in outputs.items() for node in nodes}

    # Each stage gets a deck of its own. A noise plot holds every device of
    # its deck, and with all thirty stages in one deck each plot took 17 MB.
    results = {}
    for k, key in keys.items():
        nodes = outputs[k]
        target = f"v(s{k}_{nodes[0]}, s{k}_{nodes[1]})" if len(nodes) == 2 else f"v(s{k}_{nodes[0]})"
        lines = ["op"]
        lines += [f'let v_{node} = v(s{k}_{node})\necho "v_{node} = $&v_{node}"' for node in nodes]
        lines += [f"noise {target} vnin {EDGE_OFFSETS} 1", "setplot noise1", "write stage.raw all"]
        body = held_stage_deck(corner, crossings, bias, {k: key}, currents) + \
            "\n\n.control\nset num_threads=1\nset filetype=ascii\n" + "\n".join(lines) + "\n.endc"
        folder = ngspice(corner, f"noise_divider_{key[0]}_{key[1]}", body)
        forced = printed(folder, [f"v_{node}" for node in nodes])
        for node in nodes:
            target_voltage = crossings[key]["voltages"][node]
            if abs(forced[f"v_{node}"] - target_voltage) > FORCE_TOLERANCE:
                raise ValueError(f"{key[0]} {key[1]}: {node} settled at {forced[f'v_{node}']:.4f} V, "
                                 f"not at its crossing, {target_voltage:.4f} V")
        vectors = read_raw(folder / "stage.raw", points=EDGE_POINTS)
        devices = {name[len(f"xs{k}."):]: density for name, density in device_noise(vectors).items()
                   if name.startswith(f"xs{k}.")}
        if not devices:
            raise ValueError(f"{key[0]} {key[1]}: no device noise at its output")
        results[key] = (vectors["frequency"], devices)
    return results


def divider_noise(corner, band, vctrl):
    """Time noise of each divider path on SPECTRUM (s^2/Hz) and the figures
    behind it, each stage at its worse edge."""
    with stage(corner.bench, "divider edges"):
        crossings, bias = stage_crossings(edge_run(corner, band, vctrl))
    with stage(corner.bench, "divider held stages"):
        held = held_stage_noise(corner, crossings, bias)

    paths = {path: np.zeros(SPECTRUM.size) for path in PATH_RATES}
    stages = {}
    for name, path, _, _, _, edges in STAGES:
        spectra = {}
        for edge in edges:
            freqs, devices = held[(name, edge)]
            density = sum(devices.values())
            spectra[edge] = edge_time_noise(freqs, density, crossings[(name, edge)]["slope"],
                                            PATH_RATES[path])
        edge = worst_edge(spectra)
        paths[path] += spectra[edge][0]
        freqs, devices = held[(name, edge)]
        loudest = max(devices, key=lambda device: np.trapezoid(devices[device], freqs))
        stages[name] = {"edge":            edge,
                        "sigma_fs":        float(np.sqrt(spectra[edge][1]) * 1e15),
                        "slope_v_per_ps":  crossings[(name, edge)]["slope"] * 1e-12,
                        "loudest":         loudest}
    return paths, stages

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def budget(corner, band, vctrl, kvco, freqs, impedance, icp, load, reference=CARRIER / RATIO):
    """Output phase noise of each source through the locked loop, the jitter of
    each over the band, and the figures behind them. Every figure is an
    estimate from device noise and simulated sensitivities.

    The master latch's noise reaches the I outputs as the oscillator's does,
    because the feedback carries the same edges. The slave latch reaches the Q
    outputs and the phase buffers reach every output outside the loop. The
    feed buffer and the divide-by-16 reach the output as the reference does.
    The latch figure is that of the worse output."""
    start = cpu_seconds()
    gain = linear.open_loop(freqs, impedance, icp, kvco, RATIO, reference)
    to_output, high_pass = closed_loop(gain_on_grid(freqs, gain, SPECTRUM))

    offsets, oscillator, isf = oscillator_noise(corner, band, vctrl, kvco)
    with stage(corner.bench, "pump noise"):
        pump_freqs, pump_density, rout = pump_noise(corner, vctrl)
    with stage(corner.bench, "reset pulse"):
        width = reset_width(corner, reference)
    with stage(corner.bench, "filter noise"):
        filter_freqs, resistors = filter_noise(corner, rout, load)

    free = {f"osc_{group}": on_grid(offsets, spectrum, SPECTRUM)
            for group, spectrum in oscillator.items()}
    ssb = {name: spectrum * np.abs(high_pass) ** 2 for name, spectrum in free.items()}
    pump_phase = on_grid(pump_freqs, pump_density, SPECTRUM) * width * reference * (2 * np.pi / icp) ** 2
    ssb["pump"] = pump_phase / 2 * np.abs(to_output) ** 2
    for name, density in resistors.items():
        vco_phase = on_grid(filter_freqs, density, SPECTRUM) * (kvco / SPECTRUM) ** 2
        ssb[f"filter_{name}"] = vco_phase / 2 * np.abs(high_pass) ** 2
    ssb["reference"] = 10 ** (REFERENCE_FLOOR / 10) * np.abs(to_output) ** 2

    # dividers and buffers, at the worse of the I and Q outputs
    start_divider = cpu_seconds()
    divider, stages = divider_noise(corner, band, vctrl)
    to_phase = (2 * np.pi * CARRIER) ** 2 / 2
    latch = {"i": divider["latch"] * to_phase * np.abs(high_pass) ** 2,
             "q": divider["slave"] * to_phase}
    output = worst_edge({name: (value, None) for name, value in latch.items()})
    ssb["divider_latch"] = latch[output]
    ssb["divider_phase_buffer"] = divider["phase"] * to_phase
    ssb["divider_feed"] = divider["feed"] * to_phase * np.abs(to_output / RATIO) ** 2
    cpu_divider = cpu_seconds() - start_divider

    shares = {
        "osc":       sum(value for name, value in ssb.items() if name.startswith("osc_")),
        "pump":      ssb["pump"],
        "filter":    ssb["filter_r1"] + ssb["filter_r3"],
        "reference": ssb["reference"],
        "divider":   sum(value for name, value in ssb.items() if name.startswith("divider_")),
    }
    figures = {f"jitter_{name}_ps": jitter(SPECTRUM, dbc(value)) * 1e12
               for name, value in shares.items()}
    for name, value in ssb.items():
        if name.startswith(("osc_", "divider_")):
            figures[f"jitter_{name}_ps"] = jitter(SPECTRUM, dbc(value)) * 1e12
    total = np.sqrt(sum(figures[f"jitter_{name}_ps"] ** 2 for name in shares))

    free_total = sum(free.values())
    figures.update({
        "jitter_ps":              float(total),
        "osc_free_1mhz_dbc":      float(dbc(np.interp(np.log(1e6), np.log(SPECTRUM), free_total))),
        "isf_rms":                isf["rms"],
        "isf_dc":                 isf["dc"],
        "isf_linearity_pct":      isf["linearity"] * 100,
        "isf_fit_residual_pct":   isf["residual"] * 100,
        "tank_q_max_pc":          isf["q_max"] * 1e12,
        "push_vbp_mhz_per_v":     isf["push_vbp"] / 1e6,
        "push_vvar_mhz_per_v":    isf["push_vvar"] / 1e6,
        "pump_noise_1mhz_pa":     float(np.sqrt(np.interp(np.log(1e6), np.log(pump_freqs),
                                                          pump_density))) * 1e12,
        "pump_rout_mohm":         rout / 1e6,
        "reset_width_ps":         width * 1e12,
        "divider_edge_worst_fs":  max(value["sigma_fs"] for value in stages.values()),
        "cpu_divider_s":          cpu_divider,
    })

    record = {
        "bench":      corner.bench,
        "corner":     corner.name,
        "band":       band,
        "vctrl":      vctrl,
        "kvco":       kvco,
        "icp":        icp,
        "reference":  reference,
        "offsets":    SPECTRUM.tolist(),
        "free":       {name: dbc(value).tolist() for name, value in free.items()},
        "ssb":        {name: dbc(value).tolist() for name, value in ssb.items()},
        "isf_phases": isf["phases"].tolist(),
        "isf_values": isf["values"].tolist(),
        "dividers":   stages,
        "divider_latch_output": output,
        "figures":    figures,
    }
    (Path(corner.folder) / "noise_budget.json").write_text(json.dumps(record, indent=1))
    print("noise budget: every jitter figure is an estimate from simulated sensitivities and "
          "device noise. The divider figures hold each stage at its crossing in a schematic "
          "copy, which reads high for fast edges, take slopes from the extraction where it "
          "names the node, add stages as powers and hold the bias lines noiseless",
          file=sys.stderr)
    figures["cpu_noise_s"] = cpu_seconds() - start
    return figures
