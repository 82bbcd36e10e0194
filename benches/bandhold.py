# ==============================================================================
# bandhold.py        frozen band held over temperature and supply
# ==============================================================================

import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import linear
import model
import spice

TEMPS        = (-40, 27, 125)
SUPPLIES     = (1.71, 1.80, 1.89)
TARGETS      = (3.90e9, 4.10e9)
RATIO        = 32
COUNT        = 128.125e6 / 8
BANDWIDTH    = (2e6, 5e6)
LEAST_MARGIN = 55.0
SWEEP        = (0.4, 0.625, 1.075, 1.3)
BANDS        = 16

# Slowest reference, so the sampling delay costs the most phase.
REFERENCE    = TARGETS[0] / RATIO

# Three cycles counted from 1.1 ns read 3 to 5 MHz high at the bottom of the
# window and within 2 MHz at the top, against 12 cycles from 6 ns. A band's
# frequency where it is chosen and its curve where it runs carry the same
# error, so margins move less, and the short count takes a quarter of the time.
STEP         = "4.5p"
STOP         = "2.3n"
SETTLE       = "1.1n"
CYCLES       = 3
MIN_SWING    = 0.3
MIN_SUPPLY   = 3e-3

# Each sweep transient holds these bias nodes through its operating point at
# their values in the condition's own operating point, so every point of a
# condition starts from the same bias.
BIAS_NODES   = ("xbias.nbias", "xbias.pbias", "vbp")

# Nodes set by the deck's own sources
DRIVEN       = ("vdd", "band0", "band1", "band2", "band3", "vctrl", "zin")

# Supplies of a temperature, the middle one taken from the outer two
OUTER        = (1.71, 1.89)
MIDDLE       = 1.80

# Distance from a range end within which a band counts as doubtful
GUARD        = 5e6

# Supply midpoint check, on the high-side band measured at 1.80 V
SUPPLY_CHECK = 2e6

# A band's margin at a condition, predicted from the bands swept there, must
# come within this of the least swept margin before that band is swept there,
# the second figure for a band between two swept ones. Against the full sweeps
# of commit cae8fcf (schematic with the extracted divider group) the largest
# overestimates were 7.5 MHz for band 0111 at tt, 125 C and 1.89 V, from bands
# 1000 and 1011 below it in frequency, and 3.1 MHz between two swept bands.
SCREEN       = 10e6
SCREEN_INNER = 5e6


# ------------------------------------------------------------------------------
# Margin arithmetic
# ------------------------------------------------------------------------------

def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _intervals(usable):
    try:
        pairs = [(_finite(low, "usable low"), _finite(high, "usable high")) for low, high in usable]
    except (TypeError, ValueError) as error:
        raise ValueError(f"usable ranges garbled: {error}") from None
    for low, high in pairs:
        if low > high:
            raise ValueError(f"usable range {low} to {high} runs backwards")
    return sorted(pairs)


def hold_margin(calibrated, residual, usable, targets=TARGETS):
    """Least margin, and the target giving it, of a band chosen at one condition.

    calibrated is the band's frequency at the calibration condition's vmid, so
    the search can have chosen it for any target within residual of it. usable
    holds the frequency ranges in which the loop holds at the running
    condition. The margin of a target is how far it can move before it leaves
    the usable range it sits in, or minus its distance to the nearest one.
    """
    calibrated = _finite(calibrated, "calibrated frequency")
    residual   = _finite(residual, "residual")
    low, high  = (_finite(value, "target") for value in targets)
    ranges     = _intervals(usable)
    if residual < 0:
        raise ValueError(f"residual is negative: {residual}")
    if low >= high:
        raise ValueError(f"target range {low} to {high} is empty")
    if not ranges:
        raise ValueError("no usable range given")

    first = max(low, calibrated - residual)
    last  = min(high, calibrated + residual)
    if first > last:
        raise ValueError(f"a band at {calibrated} is not chosen for any target")

    def margin(target):
        return max(min(target - start, stop - target) for start, stop in ranges)

    # The margin is a ridge of tents, so its least lies at an end of the
    # targets or in a gap between two ranges.
    candidates = [first, last]
    candidates += [(stop + start) / 2 for (_, stop), (start, _) in zip(ranges, ranges[1:])]
    candidates  = [target for target in candidates if first <= target <= last]
    worst = min(candidates, key=margin)
    return margin(worst), worst


def search_residual(vmid_freqs, targets=TARGETS, count=COUNT):
    """Half the largest band step that a target can fall in, plus one count."""
    low, high = (_finite(value, "target") for value in targets)
    if not isinstance(vmid_freqs, dict) or len(vmid_freqs) < 2:
        raise ValueError("need the vmid frequency of at least two bands")
    bands = sorted(vmid_freqs)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"bands {bands} are not contiguous")
    freqs = [_finite(vmid_freqs[band], f"band {band}") for band in bands]
    if any(later >= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise ValueError("band frequencies do not fall with the band code")
    if not (freqs[0] >= high and freqs[-1] <= low):
        raise ValueError("the bands given do not span the target range")

    steps = [earlier - later for earlier, later in zip(freqs, freqs[1:])
             if later <= high and earlier >= low]
    return max(steps) / 2 + _finite(count, "count")


def bands_in_range(vmid_freqs, residual, targets=TARGETS):
    low, high = targets
    return sorted(band for band, freq in vmid_freqs.items()
                  if low - residual <= freq <= high + residual)


# ------------------------------------------------------------------------------
# Tuning curve
# ------------------------------------------------------------------------------

class Curve:
    """Frequency against vctrl of one band, rising, with its finite-difference gain.

    Between points the frequency is a cubic Hermite through the measured
    values with the gain as slope, so gain and frequency stay consistent.
    """

    def __init__(self, points):
        volts = np.array(sorted(points))
        freqs = np.array([points[v] for v in volts])
        if volts.size < 5:
            raise ValueError(f"{volts.size} points, need at least 5")
        if np.any(np.diff(freqs) <= 0):
            raise ValueError(f"frequency does not rise with vctrl: {freqs}")
        self.volts, self.freqs = volts, freqs
        self.slopes = np.gradient(freqs, volts, edge_order=2)
        self.grid   = np.linspace(volts[0], volts[-1], 1801)
        self.fine   = self._hermite(self.grid)
        self.gains  = np.gradient(self.fine, self.grid, edge_order=2)

    def _hermite(self, v):
        k = np.clip(np.searchsorted(self.volts, v) - 1, 0, self.volts.size - 2)
        v0, v1 = self.volts[k], self.volts[k + 1]
        h = v1 - v0
        t = (v - v0) / h
        return ((2 * t**3 - 3 * t**2 + 1) * self.freqs[k] + (t**3 - 2 * t**2 + t) * h * self.slopes[k]
                + (-2 * t**3 + 3 * t**2) * self.freqs[k + 1] + (t**3 - t**2) * h * self.slopes[k + 1])

    def frequency(self, v):
        return float(np.interp(v, self.grid, self.fine))

    def gain(self, v):
        return float(np.interp(v, self.grid, self.gains))

    def control(self, freq):
        """vctrl for freq, clipped to the swept range."""
        return float(np.interp(freq, self.fine, self.grid))

    def usable(self, gain_low, gain_high):
        """Control and frequency ranges where the gain lies within the limits."""
        inside = (self.gains >= gain_low) & (self.gains <= gain_high)
        edges = np.flatnonzero(np.diff(np.concatenate([[0], inside.astype(int), [0]])))
        ranges = []
        for start, stop in zip(edges[0::2], edges[1::2] - 1):
            ranges.append((self.grid[start], self.grid[stop], self.fine[start], self.fine[stop]))
        return ranges


# ------------------------------------------------------------------------------
# Loop limits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    icp:       float
    freqs:     np.ndarray
    impedance: np.ndarray
    gain_low:  float
    gain_high: float

    def figures(self, kvco):
        if kvco <= 0:
            raise ValueError(f"oscillator gain {kvco} is not positive")
        return linear.crossover(self.freqs, self.impedance, self.icp, kvco, RATIO, REFERENCE)


def loop_limits(icp, freqs, impedance):
    """Oscillator gains that keep the bandwidth and phase margin inside their rows."""
    gains = np.logspace(np.log10(20e6), np.log10(5e9), 800)
    good = np.zeros(gains.size, dtype=bool)
    for k, gain in enumerate(gains):
        figures = linear.crossover(freqs, impedance, icp, gain, RATIO, REFERENCE)
        good[k] = (BANDWIDTH[0] <= figures.bandwidth <= BANDWIDTH[1]
                   and figures.phase_margin >= LEAST_MARGIN)
    if not good.any():
        raise ValueError("no oscillator gain meets both loop rows")
    run = np.flatnonzero(good)
    if np.any(np.diff(run) != 1):
        raise ValueError("the gains that meet the loop rows are not one range")
    return Loop(icp, freqs, impedance, float(gains[run[0]]), float(gains[run[-1]]))


# ------------------------------------------------------------------------------
# Corner and simulator
# ------------------------------------------------------------------------------

class Corner(spice.Corner):
    def __init__(self):
        super().__init__("bandhold")
        self.cpu    = 0.0
        self.runs   = 0
        self.points = 0


def ngspice(corner, name, body):
    """Run one deck in its own folder and return its result lines."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "results.txt").unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"ducq4 band hold, {name}\n"
                    f".include {corner.header}\n"
                    f".include {corner.netlist}\n"
                    f"{body}\n.end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after  = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu  += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    corner.runs += 1
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        sys.exit(f"bandhold: ngspice failed in {folder}: {errors[:3]}")
    output = folder / "results.txt"
    if not output.is_file():
        sys.exit(f"bandhold: {output} was not written")
    return output.read_text().splitlines(), folder


# ------------------------------------------------------------------------------
# Oscillator deck
# ------------------------------------------------------------------------------

def oscillator(vdd):
    """The oscillator biased from the bias block and loaded as in the core,
    with each divide-by-16 stood in for by its clock input.

    No figure reads fb or dm, and the dividers took about a fifth of the
    bench's CPU time.
    """
    return f"""
vdd     vdd    0      {vdd}
vb0     band0  0      0
vb1     band1  0      0
vb2     band2  0      0
vb3     band3  0      0
vctrl   vctrl  0      dc {vdd / 2} ac 1

* bias block, with the pump's mirror diode on icp
xbias   vdd    0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
vicp    icp    icpd   0
xicp    icpd   icpd   0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* oscillator, coil and load
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp 0  ducq4_vco
xcoil   lp     ln     0      ducq4_coil
xquad   vdd    0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+       outfb  outdm  ducq4_quad
cloadi  outi   0      100f
cloadib outib  0      100f
cloadq  outq   0      100f
cloadqb outqb  0      100f
cdivfb  outfb  0      {spice.DIVIDER_INPUT}
cdivdm  outdm  0      {spice.DIVIDER_INPUT}
ediff   vd     0      lp     ln     1

* filter from cpout, with the oscillator's load on vctrl
vzin    zin    0      dc {vdd / 2} ac 1
xlfz    zin    zout   0      ducq4_lf
czload  zout   0      1p

.ic v(lp)=0.05 v(ln)=-0.05
.options method=trap
"""


def band_lines(band, vdd):
    return [f"alter vb{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in range(4)]


def frequency_lines(band, vctrl):
    return [
        f"let t_first = 0",
        f"let t_last  = 0",
        f"meas tran t_first when v(vd)=0 rise=1 td={SETTLE}",
        f"meas tran t_last  when v(vd)=0 rise={CYCLES + 1} td={SETTLE}",
        f"meas tran swing max v(vd) from={SETTLE} to={STOP}",
        f"let freq = 0",
        f"if t_last > t_first",
        f"  let freq = {CYCLES}/(t_last - t_first)",
        f"end",
        f'echo "point {band} {vctrl:.4f} $&freq $&swing" >> results.txt',
    ]


def with_band(state, band, vdd):
    """The state with the bank's switch nodes set for the band.

    Newton from a state with other switches on fails and falls back to gmin or
    source stepping, 2 to 4 CPU s a point, so each band has its own deck.
    """
    result = dict(state)
    for node in state:
        match = re.fullmatch(r"xvco\.(?:\w+\.)?(?:bandb|sbp|sbn)(\d)|xvco\.xrb(\d)[pn]\.rb", node)
        if match:
            bit = int(match[1] or match[2])
            result[node] = 0.0 if (band >> bit) & 1 else vdd
    return result


def sweep_deck(condition, points):
    """One transient at each vctrl of one band."""
    control = ["set num_threads=1", f"option temp={condition.temp}"]
    for band, vctrl in points:
        control += band_lines(band, condition.vdd) + [
            f"alter vctrl dc = {vctrl}",
            f"tran {STEP} {STOP} 0 {STEP}",
            *frequency_lines(band, vctrl),
            "destroy all",
        ]
    bands = {band for band, _ in points}
    if len(bands) != 1:
        raise ValueError(f"a sweep deck takes one band, not {sorted(bands)}")
    state = with_band(condition.state, bands.pop(), condition.vdd)
    return "\n".join([oscillator(condition.vdd), f".ic {condition.bias}",
                      *nodeset_lines(state), ".control", *control, ".endc"])


def loads_deck(condition, guess):
    """Operating point, pump reference, load on vctrl and the filter's
    transimpedance from cpout to vctrl.

    The load is the small-signal one at 3 MHz, as the loop sees it.
    """
    return "\n".join([oscillator(condition.vdd), *nodeset_lines(guess), ".control",
        "set num_threads=1",
        f"option temp={condition.temp}",
        "option itl1=500",
        "op",
        "print all > nodes.txt",
        "let icp = i(vicp)",
        "let supply = -i(vdd)",
        'echo "icp $&icp" >> results.txt',
        'echo "supply $&supply" >> results.txt',
        "destroy all",
        "ac lin 1 3e6 3e6",
        "let load = -imag(i(vctrl))/(2*pi*3e6)",
        'echo "load $&load" >> results.txt',
        "alter czload = load",
        "destroy all",
        "ac dec 20 1e4 1e9",
        "let zreal = real(v(zout)/(-i(vzin)))",
        "let zimag = imag(v(zout)/(-i(vzin)))",
        "wrdata impedance.txt zreal zimag",
        ".endc"])


def node_state(folder):
    """Node voltages of an operating point, without device-internal nodes."""
    path = folder / "nodes.txt"
    if not path.is_file():
        sys.exit(f"bandhold: {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        node, equals, value = line.partition("=")
        node = node.strip()
        if not equals or not node:
            sys.exit(f"bandhold: {path}: unreadable line {line!r}")
        if "#" in node or node.startswith("m."):
            continue
        try:
            values[node] = float(value)
        except ValueError:
            sys.exit(f"bandhold: {path}: unreadable line {line!r}")
        if not np.isfinite(values[node]):
            sys.exit(f"bandhold: {path}: {node} is {value.strip()}")
    missing = [node for node in BIAS_NODES if node not in values]
    if missing:
        sys.exit(f"bandhold: {path} lacks {missing}")
    return values


def bias_line(state):
    return " ".join(f"v({node})={state[node]:.5g}" for node in BIAS_NODES)


def nodeset_lines(state):
    """The whole operating point as a starting guess.

    With every node set, the operating point ahead of each transient converges
    in some 25 iterations instead of 1800 of gmin stepping or more of source
    stepping, which had been half of each point's CPU time. The solution it
    reaches is the same.
    """
    pairs = [f"v({node})={value:.6g}" for node, value in sorted((state or {}).items())
             if node not in DRIVEN]
    return [".nodeset " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]


def parse_points(lines, expected, where):
    """Frequency of each point; a point whose tank has not grown comes back as None."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "point":
            try:
                band, vctrl, freq, swing = (int(fields[1]), float(fields[2]), float(fields[3]),
                                            float(fields[4]))
            except (IndexError, ValueError):
                sys.exit(f"bandhold: {where}: unreadable result line {line!r}")
            # A swing far below the usual 0.5 to 1 V peak means the tank
            # has not grown.
            found[(band, round(vctrl, 4))] = freq if freq > 0 and swing > MIN_SWING else None
    missing = [point for point in expected if (point[0], round(point[1], 4)) not in found]
    if missing:
        sys.exit(f"bandhold: {where}: no result for {missing}")
    return found


def parse_value(lines, name):
    values = [line.split()[1] for line in lines if line.split()[:1] == [name]]
    if len(values) != 1:
        sys.exit(f"bandhold: {len(values)} values of {name}")
    try:
        value = float(values[0])
    except ValueError:
        sys.exit(f"bandhold: {name} is not a number: {values[0]!r}")
    if not np.isfinite(value) or value <= 0:
        sys.exit(f"bandhold: {name} is {value}")
    return value


def read_impedance(folder):
    path = folder / "impedance.txt"
    if not path.is_file():
        sys.exit(f"bandhold: {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            if number == 1:
                continue
            sys.exit(f"bandhold: {path}:{number} is not a line of numbers")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 40:
        sys.exit(f"bandhold: {path} holds {data.shape}, expected 4 columns of the sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


# ------------------------------------------------------------------------------
# Midpoints and band prediction
# ------------------------------------------------------------------------------

def between(low, high, anchor, share=0.5):
    """A band's frequencies at a condition from those at the conditions either side.

    low and high map each key (a vctrl, or "vmid") to a frequency and share is
    the weight of low. anchor maps the same keys to the frequencies of a band
    swept at all three conditions (low side, this one, high side), whose
    departure from the weighted mean is added.
    """
    if not isinstance(anchor, dict) or not anchor:
        raise ValueError("no anchor band given")
    share = _finite(share, "share")
    if not 0 <= share <= 1:
        raise ValueError(f"share {share} lies outside 0 to 1")
    result = {}
    for key, triple in anchor.items():
        try:
            a, b = _finite(low[key], "low"), _finite(high[key], "high")
            anchor_low, anchor_mid, anchor_high = (_finite(value, "anchor") for value in triple)
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"midpoint at {key!r}: {error!r}") from None
        result[key] = (share * a + (1 - share) * b + anchor_mid
                       - (share * anchor_low + (1 - share) * anchor_high))
    return result


def predict_curve(vmid_freq, references):
    """A band's tuning curve predicted from the bands swept at the same condition.

    references maps each swept band's vmid frequency to its curve (vctrl to
    frequency, vmid included). Every band adds its own fixed capacitance to the
    same coil and varactors, so the rise of 1/f^2 from its vmid value is nearly
    the same for every band. The rise is taken linearly in 1/f^2 at vmid
    between the two references around the band, or from the two nearest, or
    from the only one.
    """
    x = (_finite(vmid_freq, "vmid frequency") / 1e9) ** -2
    if not isinstance(references, dict) or not references:
        raise ValueError("no reference band given")
    refs = sorted((((_finite(freq, "reference vmid frequency") / 1e9) ** -2, curve)
                   for freq, curve in references.items()), key=lambda ref: ref[0])
    if any(later[0] - earlier[0] < 1e-9 for earlier, later in zip(refs, refs[1:])):
        raise ValueError("two reference bands share one vmid frequency")
    if len(refs) == 1:
        pair = refs
    elif x <= refs[0][0]:
        pair = refs[:2]
    elif x >= refs[-1][0]:
        pair = refs[-2:]
    else:
        upper = next(k for k, ref in enumerate(refs) if ref[0] >= x)
        pair = refs[upper - 1:upper + 1]

    result = {}
    for v in pair[0][1]:
        try:
            rises = [(_finite(curve[v], "reference frequency") / 1e9) ** -2 - xr
                     for xr, curve in pair]
        except (KeyError, TypeError) as error:
            raise ValueError(f"reference curves differ at {v}: {error!r}") from None
        rise = rises[0]
        if len(pair) == 2:
            rise += (rises[1] - rises[0]) * (x - pair[0][0]) / (pair[1][0] - pair[0][0])
        if x + rise <= 0:
            raise ValueError(f"prediction at {v} V has no frequency")
        result[v] = (x + rise) ** -0.5 * 1e9
    return result


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

class Condition:
    def __init__(self, temp, vdd):
        self.temp, self.vdd, self.vmid = temp, vdd, vdd / 2
        self.points  = {}
        self.loop    = None
        self.load    = None
        self.bias    = ""
        self.state   = None

    @property
    def name(self):
        return f"t{self.temp:+d}_v{int(round(self.vdd * 100))}".replace("+", "p").replace("-", "m")

    @property
    def where(self):
        return f"{self.temp} C, {self.vdd} V"

    def grid(self):
        return sorted([*SWEEP, round(self.vmid, 4)])

    def vmid_freqs(self):
        return {band: freq for (band, vctrl), freq in self.points.items()
                if vctrl == round(self.vmid, 4)}

    def swept(self, band):
        """The band's measured curve, or None while any point is missing."""
        curve = {v: self.points.get((band, v)) for v in self.grid()}
        return None if None in curve.values() else curve

    def curve(self, band):
        return Curve({vctrl: freq for (code, vctrl), freq in self.points.items() if code == band})

    def prepare(self, corner, guess):
        lines, folder = ngspice(corner, f"{self.name}_loads", loads_deck(self, guess))
        self.load = parse_value(lines, "load")
        icp = parse_value(lines, "icp")
        # The divider, buffers and tail draw some 10 mA once the bias runs.
        supply = parse_value(lines, "supply")
        if supply < MIN_SUPPLY:
            sys.exit(f"bandhold: {self.name}: {supply * 1e3:.2f} mA at the operating point, "
                     "the bias block has not started")
        self.state = node_state(folder)
        self.bias = bias_line(self.state)
        self.icp = icp
        self.freqs, self.impedance = read_impedance(folder)

    def close(self, gain_per_icp):
        """Loop limits with the pump gain scaled from the corner's by icp."""
        try:
            self.loop = loop_limits(gain_per_icp * self.icp, self.freqs, self.impedance)
        except ValueError as error:
            sys.exit(f"bandhold: {self.name}: {error}")

    def measure(self, corner, points, run):
        points = sorted({(band, round(vctrl, 4)) for band, vctrl in points} - set(self.points))
        if not points:
            return
        if self.loop is None:
            sys.exit(f"bandhold: {self.name} is swept before its operating point")
        lines = []
        for band in sorted({band for band, _ in points}):
            group = [point for point in points if point[0] == band]
            lines += ngspice(corner, f"{self.name}_{run}_b{band}", sweep_deck(self, group))[0]
        corner.points += len(points)
        found = parse_points(lines, points, self.where)
        dead = [point for point, freq in found.items() if freq is None]
        if dead:
            sys.exit(f"bandhold: {self.where}: no steady oscillation at {dead}")
        self.points.update(found)

    def measure_curves(self, corner, bands, run):
        self.measure(corner, [(band, v) for band in bands for v in self.grid()], run)


def own_table(corner, condition):
    """vmid frequencies at the corner's own condition, from beyond one end of the
    target range to beyond the other, and the search residual from them."""
    vmid = round(condition.vmid, 4)
    reach = 0.06e9
    condition.measure(corner, [(6, vmid), (8, vmid), (10, vmid)], "table")

    # The inverse square of frequency is near linear in the band code.
    for attempt in range(5):
        freqs = condition.vmid_freqs()
        codes = np.array(sorted(freqs))
        slope, offset = np.polyfit(codes, [freqs[c] ** -2 for c in codes], 1)
        guessed = {c: freqs.get(c, abs(slope * c + offset) ** -0.5) for c in range(BANDS)}
        top = max([c for c in range(BANDS) if guessed[c] >= TARGETS[1] + reach], default=0)
        bottom = min([c for c in range(BANDS) if guessed[c] <= TARGETS[0] - reach],
                     default=BANDS - 1)
        missing = [(c, vmid) for c in range(top, bottom + 1) if c not in freqs]
        if not missing:
            break
        if attempt == 4:
            sys.exit("bandhold: the band table does not close around the target range")
        condition.measure(corner, missing, f"table{attempt}")

    table = {c: freqs[c] for c in range(top, bottom + 1)}
    try:
        return search_residual(table)
    except ValueError as error:
        sys.exit(f"bandhold: band table at {condition.name}: {error}")


# ------------------------------------------------------------------------------
# Survey of the nine conditions
# ------------------------------------------------------------------------------

class Survey:
    """Swept, derived and predicted curves of every band at every condition.

    Curves are keyed by vctrl, with "vmid" for the condition's own vmid. A 1.80 V
    condition takes a band from 1.71 and 1.89 V with the anchor band's bend
    added, and such a curve counts as swept: in the full sweeps of commit
    cae8fcf at tt and slow the frequency along vmid is linear in supply to
    0.3 MHz, and at fixed vctrl the bend of up to 2.4 MHz is the same for every
    band to 1.2 MHz. A 27 C condition takes a band from -40 and 125 C the same
    way, which in those sweeps is good to 5 MHz for the high-side band and
    9 MHz for others, so it only serves the screen.
    """

    def __init__(self, conditions, own, residual):
        self.conditions = conditions
        self.own        = own
        self.residual   = residual
        self.anchor     = None
        self.runset     = []
        self.blend      = {c: abs(c.vdd - MIDDLE) < 1e-6 for c in conditions}
        self.spans      = {}
        self.cold, self.warm, self.hot = sorted({c.temp for c in conditions})

    def find(self, temp, vdd):
        return next(c for c in self.conditions if c.temp == temp and abs(c.vdd - vdd) < 1e-6)

    def outer(self):
        return [c for c in self.conditions if not self.blend[c]]

    def corners(self):
        return [c for c in self.outer() if c.temp != self.warm]

    def bounds(self, condition):
        """The two conditions whose rows bound the condition's: its outer supplies
        at -40 and 125 C, otherwise the same supply at -40 and 125 C."""
        if self.blend[condition] and condition.temp != self.warm:
            return self.sides(condition)[0]
        return [self.find(temp, condition.vdd) for temp in (self.cold, self.hot)]

    def sides(self, condition):
        """The two conditions that a derived curve comes from, and the share of the first."""
        if self.blend[condition]:
            return [self.find(condition.temp, vdd) for vdd in OUTER], 0.5
        if condition.temp == self.warm:
            ends = [self.find(temp, condition.vdd) for temp in (self.cold, self.hot)]
            return ends, (self.hot - self.warm) / (self.hot - self.cold)
        return None, None

    @staticmethod
    def keyed(condition, band):
        swept = condition.swept(band)
        if swept is None:
            return None
        return {("vmid" if abs(v - condition.vmid) < 1e-6 else v): f for v, f in swept.items()}

    @staticmethod
    def volts(condition, curve):
        return {(round(condition.vmid, 4) if v == "vmid" else v): f for v, f in curve.items()}

    def _anchor(self, condition, keys=None):
        """The anchor's frequencies at the two sides and the condition, as triples."""
        sides, _ = self.sides(condition)
        if self.anchor is None or sides is None:
            return None
        trio = [sides[0], condition, sides[1]]
        if keys == ["vmid"]:
            parts = [{"vmid": c.vmid_freqs().get(self.anchor)} for c in trio]
        else:
            parts = [self.keyed(c, self.anchor) for c in trio]
        if any(part is None or None in part.values() for part in parts):
            return None
        return {key: tuple(part[key] for part in parts) for key in parts[0]}

    def row(self, condition):
        """vmid frequency of every band swept there, or at 1.80 V derived from swept ones."""
        freqs = condition.vmid_freqs()
        if not self.blend[condition]:
            return freqs
        low, high = (c.vmid_freqs() for c in self.sides(condition)[0])
        bend = self._anchor(condition, ["vmid"]) or {"vmid": (0.0, 0.0, 0.0)}
        derived = {band: between({"vmid": low[band]}, {"vmid": high[band]}, bend)["vmid"]
                   for band in set(low) & set(high)}
        derived.update(freqs)
        return derived

    def curve_at(self, condition, band):
        """The band's curve at the condition and whether it counts as swept, or (None, False)."""
        keyed = self.keyed(condition, band)
        if keyed is not None:
            return keyed, True
        sides, share = self.sides(condition)
        if sides is None:
            return None, False
        found = [self.curve_at(side, band) for side in sides]
        anchor = self._anchor(condition)
        if found[0][0] is None or found[1][0] is None or anchor is None:
            return None, False
        curve = between(found[0][0], found[1][0], anchor, share)
        if band in condition.vmid_freqs():
            curve["vmid"] = condition.vmid_freqs()[band]
        return curve, self.blend[condition] and found[0][1] and found[1][1]

    def unswept(self, band):
        """Outer conditions that could choose the band but have not swept its vmid."""
        return [c for c in self.outer() if band in self.spans[c] and band not in c.vmid_freqs()]

    def known(self, band):
        return not self.unswept(band)

    def guess(self, condition, band):
        """The band's vmid frequency at the condition, or a prediction from the own
        condition's shifted as the swept bands shift."""
        row = self.row(condition)
        if band in row:
            return row[band]
        own = self.row(self.own)
        shifts = {own[code]: {"vmid": freq} for code, freq in row.items() if code in own}
        return predict_curve(own[band], shifts)["vmid"]

    def guess_rows(self):
        """Every condition's row, with the bands it could choose but has not swept predicted."""
        rows = {}
        for condition in self.outer():
            rows[condition] = {band: self.guess(condition, band) for band in self.spans[condition]}
            rows[condition].update(self.row(condition))
        for condition in self.conditions:
            if self.blend[condition]:
                low, high = (rows[side] for side in self.sides(condition)[0])
                bend = self._anchor(condition, ["vmid"]) or {"vmid": (0.0, 0.0, 0.0)}
                rows[condition] = {band: between({"vmid": low[band]}, {"vmid": high[band]},
                                                 bend)["vmid"]
                                   for band in self.spans[condition] if band in low and band in high}
                rows[condition].update(self.row(condition))
        return rows

    def predicted(self, condition, band):
        """The band's curve at the condition, derived, or else from the bands known there."""
        curve, _ = self.curve_at(condition, band)
        if curve is not None:
            return curve
        row = {**self.row(condition), band: self.guess(condition, band)}
        references = {}
        for code in self.runset:
            known, _ = self.curve_at(condition, code)
            if known is not None and code != band and code in row:
                references[row[code]] = known
        return predict_curve(row[band], references)

    def margin(self, run, band, curve, rows):
        """Least margin of the band running at run, over the conditions that can choose it."""
        ranges = Curve(self.volts(run, curve)).usable(run.loop.gain_low, run.loop.gain_high)
        if not ranges:
            raise ValueError(f"band {band} has no usable control at {run.name}")
        usable = [(f1, f2) for _, _, f1, f2 in ranges]
        worst = None
        for calibrate in self.conditions:
            row = rows[calibrate]
            if band not in row or band not in bands_in_range(row, self.residual):
                continue
            margin, target = hold_margin(row[band], self.residual, usable)
            if worst is None or margin < worst[0]:
                worst = (margin, target, calibrate, ranges)
        if worst is None:
            raise ValueError(f"band {band} is chosen nowhere")
        return worst


def find_span(corner, survey, condition, step):
    """Bands in range at a corner condition, and those just out of it.

    Frequency falls with the band code, so only the two ends are swept: from
    the own condition's end bands inwards or outwards until the next band out
    is swept out of range or lies beyond it by the least band step. A band out
    by less than the guard, or not known to be out by more, is returned as near.
    """
    residual = survey.residual
    edges = (TARGETS[1] + residual, TARGETS[0] - residual)
    own = sorted(bands_in_range(survey.row(survey.own), residual))
    if not own:
        sys.exit(f"bandhold: no band lies in range at {survey.own.where}")

    def freq(band):
        condition.measure(corner, [(band, condition.vmid)], "bands")
        return condition.vmid_freqs()[band]

    ends, near = [], set()
    for start, outward, edge in ((own[0], -1, edges[0]), (own[-1], +1, edges[1])):
        beyond = (lambda f: f > edge) if outward < 0 else (lambda f: f < edge)
        band = start
        while beyond(freq(band)):
            band -= outward
            if not 0 <= band < BANDS:
                sys.exit(f"bandhold: no band lies in range at {condition.where}")
        while 0 <= band + outward < BANDS:
            bound = freq(band) - outward * step
            if beyond(bound) and band + outward not in condition.vmid_freqs():
                if abs(bound - edge) < GUARD:
                    near.add(band + outward)
                break
            if beyond(freq(band + outward)):
                if abs(freq(band + outward) - edge) < GUARD:
                    near.add(band + outward)
                break
            band += outward
        ends.append(band)
    return set(range(ends[0], ends[1] + 1)), near


def close_bands(corner, survey, step):
    """Find the bands that each condition could choose.

    A band's vmid frequency rises with temperature and, along vmid, with
    supply, so a condition between two others chooses the bands that both of
    them choose. A band that only one of them chooses, or that lies near a
    range end at either, is swept there at vmid.
    """
    residual = survey.residual
    near = {}
    for condition in survey.corners():
        if condition is survey.own:
            survey.spans[condition] = set(bands_in_range(condition.vmid_freqs(), residual))
            near[condition] = set(bands_in_range(condition.vmid_freqs(), residual + GUARD))
            near[condition] -= survey.spans[condition]
        else:
            survey.spans[condition], near[condition] = find_span(corner, survey, condition, step)

    # warm after cold and hot, the 1.80 V row at 27 C last
    order = sorted((c for c in survey.conditions if c not in survey.corners()),
                   key=lambda c: (c.temp == survey.warm, survey.blend[c]))
    for condition in order:
        sides = survey.bounds(condition)
        both = survey.spans[sides[0]] & survey.spans[sides[1]]
        doubtful = (survey.spans[sides[0]] ^ survey.spans[sides[1]]) | near[sides[0]] | near[sides[1]]
        condition.measure(corner, [(band, condition.vmid) for band in sorted(doubtful)], "bands")
        swept = bands_in_range(condition.vmid_freqs(), residual)
        survey.spans[condition] = both | {band for band in doubtful if band in swept}
        near[condition] = {band for band in doubtful if band not in swept}
        if condition is survey.own:
            survey.spans[condition] = set(bands_in_range(condition.vmid_freqs(), residual))
    survey.runset = sorted(set().union(*survey.spans.values()))


def check_supply(survey, band):
    """Largest distance of the band's vmid frequency at 1.80 V from its supply midpoint."""
    worst = 0.0
    for condition in survey.conditions:
        if not survey.blend[condition] or band not in condition.vmid_freqs():
            continue
        low, high = (c.vmid_freqs() for c in survey.sides(condition)[0])
        bend = survey._anchor(condition, ["vmid"])
        if band in low and band in high and bend is not None:
            derived = between({"vmid": low[band]}, {"vmid": high[band]}, bend)["vmid"]
            worst = max(worst, abs(derived - condition.vmid_freqs()[band]))
    return worst


def sweep_sides(corner, survey):
    """Sweep the bands likeliest to set each side of the margin.

    The low side tends to be least for the lowest band whose targets reach
    down a whole residual, and the high side for the lowest band of all. The
    first is swept everywhere and anchors the 1.80 V and 27 C curves, the
    second at -40 and 125 C and at vmid elsewhere, where it checks the anchor.
    """
    residual = survey.residual
    lowest = {}
    for condition in survey.corners():
        for band in survey.spans[condition]:
            freq = survey.guess(condition, band)
            lowest[band] = min(lowest.get(band, freq), freq)
    high_side = max(survey.runset)
    low_side = max([band for band, freq in lowest.items() if freq - residual >= TARGETS[0]],
                   default=min(survey.runset))
    own_freqs = survey.own.vmid_freqs()
    centre = min(own_freqs, key=lambda c: abs(own_freqs[c] - 4.0e9))
    survey.anchor = low_side
    for condition in survey.conditions:
        bands = {low_side} | ({centre} if condition is survey.own else set())
        if condition in survey.corners():
            bands.add(high_side)
        condition.measure_curves(corner, sorted(bands), "curves")
        condition.measure(corner, [(high_side, condition.vmid)], "curves")
    supply_error = check_supply(survey, high_side)
    if supply_error > SUPPLY_CHECK:
        sys.exit(f"bandhold: band {high_side} at 1.80 V lies {supply_error / 1e6:.2f} MHz "
                 "from its supply midpoint")
    return low_side, high_side, centre, supply_error


def screen(corner, survey, rounds=8):
    """Sweep every band and condition whose predicted margin could be the least."""
    allowance = {False: SCREEN, True: SCREEN_INNER}
    for count in range(rounds):
        rows = {c: survey.row(c) for c in survey.conditions}
        guessed = survey.guess_rows()
        exact, guess, inner = {}, {}, {}
        for run in survey.conditions:
            known = [code for code in survey.runset if survey.curve_at(run, code)[0] is not None]
            for band in survey.runset:
                curve, swept = survey.curve_at(run, band)
                if swept and survey.known(band):
                    try:
                        exact[(run, band)] = survey.margin(run, band, curve, rows)
                    except ValueError as error:
                        sys.exit(f"bandhold: {error}")
                    continue
                inner[(run, band)] = curve is None and min(known) < band < max(known)
                try:
                    guess[(run, band)] = survey.margin(run, band, survey.predicted(run, band),
                                                       guessed)[0]
                except (ValueError, KeyError):
                    guess[(run, band)] = -np.inf
        least = min(margin[0] for margin in exact.values())
        flagged = [pair for pair, margin in guess.items()
                   if margin < least + allowance[inner[pair]]]
        if not flagged:
            return exact, rows, allowance

        # A flagged band is swept where it runs, or at the two outer supplies
        # of a 1.80 V condition, and at vmid wherever it could be chosen.
        wanted = {}
        for run, band in flagged:
            for condition in (survey.sides(run)[0] if survey.blend[run] else [run]):
                wanted.setdefault(condition, set()).update((band, v) for v in condition.grid())
            for condition in survey.unswept(band):
                wanted.setdefault(condition, set()).add((band, round(condition.vmid, 4)))
        for condition, points in wanted.items():
            condition.measure(corner, points, f"screen{count}")

        # Widen an allowance if a prediction overstated a swept margin by more
        # than two thirds of it.
        rows = {c: survey.row(c) for c in survey.conditions}
        for pair in flagged:
            curve, swept = survey.curve_at(*pair)
            if swept and survey.known(pair[1]) and np.isfinite(guess[pair]):
                over = guess[pair] - survey.margin(*pair, curve, rows)[0]
                allowance[inner[pair]] = max(allowance[inner[pair]], 1.5 * over)
    sys.exit("bandhold: screening did not settle")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    corner = Corner()
    conditions = [Condition(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    own = [c for c in conditions if c.temp == corner.temp and abs(c.vdd - corner.vdd) < 1e-6]
    if len(own) != 1:
        sys.exit(f"bandhold: the corner's {corner.temp} C and {corner.vdd} V is not a condition")
    own = own[0]

    # Each operating point starts from the nearest one done, scaled to its
    # supply, which converges in a few hundred Newton steps instead of gmin
    # stepping. A step of 165 K does not.
    with spice.stage("bandhold", "loads"):
        def distance(a, b):
            return (abs(a.temp - b.temp), abs(a.vdd - b.vdd))

        done = []
        for condition in sorted(conditions, key=lambda c: distance(c, own)):
            guess = None
            if done:
                near = min(done, key=lambda c: distance(c, condition))
                guess = {node: value * condition.vdd / near.vdd
                         for node, value in near.state.items()}
            condition.prepare(corner, guess)
            done.append(condition)

    # The pulsing pump's charge slope is measured at the corner's own
    # condition and taken to follow the reference current elsewhere.
    with spice.stage("bandhold", "pump gain"):
        lines, _ = ngspice(corner, "pump_gain", model.slope_deck(corner, REFERENCE))
        gain_per_icp = parse_value(lines, "pump_gain") / own.icp
        for condition in conditions:
            condition.close(gain_per_icp)

    with spice.stage("bandhold", "table"):
        residual = own_table(corner, own)
        freqs = own.vmid_freqs()
        least_step = 0.8 * min(freqs[c] - freqs[c + 1] for c in freqs if c + 1 in freqs)

    # The ends of each corner condition's band range are swept at vmid, the two
    # bands likeliest to set the margin at every condition, and any other band
    # at a condition only once its margin, predicted from the bands swept
    # there, comes within SCREEN of the least swept margin.
    survey = Survey(conditions, own, residual)
    with spice.stage("bandhold", "bands"):
        close_bands(corner, survey, least_step)
        missing = [band for band in survey.runset if band not in own.vmid_freqs()]
        own.measure(corner, [(band, own.vmid) for band in missing], "bands")

    with spice.stage("bandhold", "curves"):
        low_side, high_side, centre, supply_error = sweep_sides(corner, survey)

    with spice.stage("bandhold", "screen"):
        exact, rows, allowance = screen(corner, survey)

    # least margin over every swept or derived pair, band and target
    (run, band), (margin, target, calibrate, ranges) = min(exact.items(),
                                                          key=lambda item: item[1][0])
    curves = {(condition, code): Curve(survey.volts(condition, survey.curve_at(condition, code)[0]))
              for condition, code in exact}
    control = curves[(run, band)].control(target)
    around = min(ranges, key=lambda r: 0 if r[0] <= control <= r[1] else min(abs(control - r[0]),
                                                                           abs(control - r[1])))
    # held extremes over the swept pairs
    held = []
    for (condition, code), curve in curves.items():
        for row in rows.values():
            if code in row and code in bands_in_range(row, residual):
                for end in (max(TARGETS[0], row[code] - residual),
                            min(TARGETS[1], row[code] + residual)):
                    held.append((curve.control(end), condition, code))

    report("band_hold_mhz", margin / 1e6)
    report("residual_mhz", residual / 1e6)
    report("bands_swept", len(survey.runset))
    report("worst_band", band)
    report("worst_target_ghz", target / 1e9)
    report("worst_calibrate_temp_c", calibrate.temp)
    report("worst_calibrate_vdd_v", calibrate.vdd)
    report("worst_run_temp_c", run.temp)
    report("worst_run_vdd_v", run.vdd)
    report("worst_needed_vctrl_v", control)
    report("worst_usable_low_v", around[0])
    report("worst_usable_high_v", around[1])
    report("worst_gain_low_mhz_v", run.loop.gain_low / 1e6)
    report("worst_gain_high_mhz_v", run.loop.gain_high / 1e6)

    for label, (vctrl, condition, code) in (("held_low", min(held, key=lambda h: h[0])),
                                            ("held_high", max(held, key=lambda h: h[0]))):
        kvco = curves[(condition, code)].gain(vctrl)
        figures = condition.loop.figures(kvco)
        report(f"{label}_vctrl_v", vctrl)
        report(f"{label}_kvco_mhz_v", kvco / 1e6)
        report(f"{label}_bandwidth_mhz", figures.bandwidth / 1e6)
        report(f"{label}_phase_margin_deg", figures.phase_margin)

    # own condition figures for the filter
    report("own_band", centre)
    report("own_kvco_vmid_mhz_v", own.curve(centre).gain(own.vmid) / 1e6)
    report("own_vctrl_load_pf", own.load * 1e12)
    report("own_icp_ua", own.icp * 1e6)
    report("pump_gain_ua", own.loop.icp * 1e6)

    report("low_side_band", low_side)
    report("high_side_band", high_side)
    report("pairs_swept", len(exact))
    report("pairs_screened_out", len(survey.runset) * len(conditions) - len(exact))
    report("screen_allowance_mhz", allowance[False] / 1e6)
    report("screen_inner_mhz", allowance[True] / 1e6)
    report("supply_check_mhz", supply_error / 1e6)

    with open(corner.folder / "bandhold_table.txt", "w") as table:
        for condition in conditions:
            for (code, vctrl), freq in sorted(condition.points.items()):
                table.write(f"{condition.temp} {condition.vdd} {code} {vctrl} {freq:.6e}\n")
    report("points", corner.points)
    report("runs", corner.runs)
    report("cpu_s", corner.cpu)


if __name__ == "__main__":
    main()
