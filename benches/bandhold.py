# ==============================================================================
# bandhold.py        frozen band held over temperature and supply
# ==============================================================================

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
import spice

TEMPS        = (-40, 27, 125)
SUPPLIES     = (1.71, 1.80, 1.89)
TARGETS      = (3.90e9, 4.10e9)
RATIO        = 32
COUNT        = 128.125e6 / 8
PUMP_MIRROR  = 10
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
        self.cpu  = 0.0
        self.runs = 0
        self.bias = ""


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
    """The oscillator biased from the bias block and loaded as in the core."""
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
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp  ducq4_vco
xcoil   lp     ln     0      ducq4_coil
xquad   vdd    0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+       outfb  outdm  ducq4_quad
cloadi  outi   0      100f
cloadib outib  0      100f
cloadq  outq   0      100f
cloadqb outqb  0      100f
xdivfb  vdd    0      outfb  fb     ducq4_div16
xdivdm  vdd    0      outdm  dm     ducq4_div16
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


def sweep_deck(condition, points):
    """One transient at each (band, vctrl)."""
    control = ["set num_threads=1", f"option temp={condition.temp}"]
    for band, vctrl in points:
        control += band_lines(band, condition.vdd) + [
            f"alter vctrl dc = {vctrl}",
            f"tran {STEP} {STOP} 0 {STEP}",
            *frequency_lines(band, vctrl),
            "destroy all",
        ]
    return "\n".join([oscillator(condition.vdd), f".ic {condition.bias}", ".control", *control,
                      ".endc"])


def loads_deck(condition, guess):
    """Operating point, pump reference, load on vctrl and the filter's
    transimpedance from cpout to vctrl.

    The load is the small-signal one at 3 MHz, as the loop sees it.
    """
    return "\n".join([oscillator(condition.vdd), f".nodeset {guess}" if guess else "", ".control",
        "set num_threads=1",
        f"option temp={condition.temp}",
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


def bias_state(folder):
    """The bias block's running state from an operating point, as node voltages."""
    path = folder / "nodes.txt"
    if not path.is_file():
        sys.exit(f"bandhold: {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        node, _, value = line.partition("=")
        if node.strip() in BIAS_NODES:
            try:
                values[node.strip()] = float(value)
            except ValueError:
                sys.exit(f"bandhold: {path}: unreadable line {line!r}")
    if sorted(values) != sorted(BIAS_NODES):
        sys.exit(f"bandhold: {path} lacks some of {BIAS_NODES}")
    return " ".join(f"v({node})={value:.5g}" for node, value in values.items())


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
# Conditions
# ------------------------------------------------------------------------------

class Condition:
    def __init__(self, temp, vdd):
        self.temp, self.vdd, self.vmid = temp, vdd, vdd / 2
        self.points  = {}
        self.loop    = None
        self.load    = None
        self.bias    = ""

    @property
    def name(self):
        return f"t{self.temp:+d}_v{int(round(self.vdd * 100))}".replace("+", "p").replace("-", "m")

    def grid(self):
        return sorted([*SWEEP, round(self.vmid, 4)])

    def vmid_freqs(self):
        return {band: freq for (band, vctrl), freq in self.points.items()
                if vctrl == round(self.vmid, 4)}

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
        self.bias = bias_state(folder)
        freqs, impedance = read_impedance(folder)
        try:
            self.loop = loop_limits(PUMP_MIRROR * icp, freqs, impedance)
        except ValueError as error:
            sys.exit(f"bandhold: {self.name}: {error}")

    def measure(self, corner, points, run):
        points = [(band, round(vctrl, 4)) for band, vctrl in points
                  if (band, round(vctrl, 4)) not in self.points]
        if not points:
            return
        if self.loop is None:
            self.prepare(corner, corner.bias)
            corner.bias = self.bias
        where = f"{self.temp} C, {self.vdd} V"
        lines, _ = ngspice(corner, f"{self.name}_{run}", sweep_deck(self, points))
        found = parse_points(lines, points, where)
        dead = [point for point, freq in found.items() if freq is None]
        if dead:
            sys.exit(f"bandhold: {where}: no steady oscillation at {dead}")
        self.points.update(found)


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


def neighbours_clear(condition, inside, residual, step):
    """Neighbours of the bands in range that neither a measurement nor the least
    band step puts out of range."""
    if not inside:
        sys.exit(f"bandhold: no band lies in range at {condition.temp} C, {condition.vdd} V")
    freqs = condition.vmid_freqs()
    unknown = []
    for neighbour, outward in ((min(inside) - 1, +1), (max(inside) + 1, -1)):
        if not 0 <= neighbour < BANDS or neighbour in freqs:
            continue
        edge = freqs[neighbour + outward]
        reach = edge + step if outward > 0 else edge - step
        if TARGETS[0] - residual <= reach <= TARGETS[1] + residual:
            unknown.append(neighbour)
    return unknown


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
    residual = own_table(corner, own)
    freqs = own.vmid_freqs()
    steps = [freqs[c] - freqs[c + 1] for c in freqs if c + 1 in freqs]
    least_step = 0.8 * min(steps)
    swept = set(bands_in_range(freqs, residual))

    # Sweep every band that some condition could choose, at every condition,
    # until the set stops growing.
    for rounds in range(6):
        for condition in conditions:
            points = [(band, v) for band in sorted(swept) for v in condition.grid()]
            condition.measure(corner, points, f"sweep{rounds}")
        grown = set(swept)
        for condition in conditions:
            inside = bands_in_range(condition.vmid_freqs(), residual)
            grown |= set(inside)
            unknown = neighbours_clear(condition, inside, residual, least_step)
            condition.measure(corner, [(band, condition.vmid) for band in unknown],
                              f"edge{rounds}")
            grown |= set(bands_in_range(condition.vmid_freqs(), residual))
        if grown == swept:
            break
        swept = grown
    else:
        sys.exit("bandhold: the set of bands in range did not settle")

    # margins over every pair, band and target
    worst = None
    held = []
    for calibrate in conditions:
        for band in bands_in_range(calibrate.vmid_freqs(), residual):
            calibrated = calibrate.points[(band, round(calibrate.vmid, 4))]
            for run in conditions:
                curve = run.curve(band)
                ranges = curve.usable(run.loop.gain_low, run.loop.gain_high)
                if not ranges:
                    sys.exit(f"bandhold: band {band} has no usable control at {run.name}")
                margin, target = hold_margin(calibrated, residual,
                                             [(f1, f2) for _, _, f1, f2 in ranges])
                if worst is None or margin < worst[0]:
                    worst = (margin, calibrate, run, band, target, ranges)
                for end in (max(TARGETS[0], calibrated - residual),
                            min(TARGETS[1], calibrated + residual)):
                    held.append((curve.control(end), run, band))

    margin, calibrate, run, band, target, ranges = worst
    control = run.curve(band).control(target)
    around = min(ranges, key=lambda r: 0 if r[0] <= control <= r[1] else min(abs(control - r[0]),
                                                                           abs(control - r[1])))
    report("band_hold_mhz", margin / 1e6)
    report("residual_mhz", residual / 1e6)
    report("bands_swept", len(swept))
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
        kvco = condition.curve(code).gain(vctrl)
        figures = condition.loop.figures(kvco)
        report(f"{label}_vctrl_v", vctrl)
        report(f"{label}_kvco_mhz_v", kvco / 1e6)
        report(f"{label}_bandwidth_mhz", figures.bandwidth / 1e6)
        report(f"{label}_phase_margin_deg", figures.phase_margin)

    # own condition figures for the filter
    own_freqs = own.vmid_freqs()
    centre = min(own_freqs, key=lambda c: abs(own_freqs[c] - 4.0e9))
    report("own_band", centre)
    report("own_kvco_vmid_mhz_v", own.curve(centre).gain(own.vmid) / 1e6)
    report("own_vctrl_load_pf", own.load * 1e12)
    report("own_icp_ua", own.loop.icp / PUMP_MIRROR * 1e6)

    with open(corner.folder / "bandhold_table.txt", "w") as table:
        for condition in conditions:
            for (code, vctrl), freq in sorted(condition.points.items()):
                table.write(f"{condition.temp} {condition.vdd} {code} {vctrl} {freq:.6e}\n")
    report("runs", corner.runs)
    report("cpu_s", corner.cpu)


if __name__ == "__main__":
    main()
