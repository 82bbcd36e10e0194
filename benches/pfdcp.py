# ==============================================================================
# pfdcp.py        detector and pump in lock, spurs and static phase
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from bands import search
from spice import DIVIDER_INPUT, Corner, ngspice, printed, report, stage, transient

TARGET      = 4.0e9
REFERENCE   = 125e6
PERIOD      = 1 / REFERENCE
REF_EDGE    = 200e-12
CLOCK       = 0.5e-9
CLOCK_START = 1.5e-9
EDGE        = 50e-12
SOURCE      = 200
STEP        = 0.025
LOGIC_LOAD  = "20f"

# The divide-by-16 may take 16 clock cycles for its first edge, and that edge
# can lie off the divider's rhythm. A first run with the detector held in
# reset finds fb's second edge, and the reference of every later run starts
# no sooner than half a period before it. With the reference first, the
# opening cycles carried long pulses and the net charge a cycle was still
# moving six cycles later.
PHASE_REF   = CLOCK_START
PHASE_STOP  = CLOCK_START + 2 * PERIOD + 1e-9
TAIL        = 1e-9

# Short runs settle SHORT_SETTLE cycles and integrate COUNT. Once the secant
# moves less than CLOSE, a spur run settles SETTLE cycles and integrates
# SPUR_CYCLES, an even count so that the half-reference component has whole
# periods, and the zero is accepted when that run moves it less than
# TOLERANCE. The ripple at the reference moves by about 10 uV a picosecond of
# offset, so the spur run is placed by a secant of two short runs and not by
# a guessed slope.
SHORT_SETTLE = 1
COUNT        = 2
SETTLE       = 2
SPUR_CYCLES  = 12
TOLERANCE    = 2e-12
CLOSE        = 25e-12
RUNS         = 8

# The first step takes a slope near the charge slope at every corner (291,
# 264 and 327 uA at tt, slow and fast in bench model's runs model_tt,
# model_slow and ducq4.sim.model on commit 3047e8c, schematic), so that
# the second short run lands near the zero, and at least LEAST_STEP away from
# the first so that the secant is well conditioned.
SLOPE_GUESS  = 300e-6
LEAST_STEP   = 5e-12

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window(time, value, frequency, start, periods):
    """Checked record and the bounds of whole periods of frequency from start."""
    time, value = measure._waveform(time, value, "value")
    frequency = measure._number(frequency, "frequency")
    start = measure._number(start, "start")
    periods = measure._count(periods, "periods")
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency}")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                         f"{time[0]:.4g} to {time[-1]:.4g} s")
    return time, value, frequency, start, periods


def detrend(time, value, frequency, start, periods):
    """The record less the line through the means of the first and last period,
    which leaves any signal periodic in 1 / frequency untouched."""
    time, value, frequency, start, periods = window(time, value, frequency, start, periods)
    if periods < 2:
        raise ValueError("a drift needs two periods")
    period = 1 / frequency
    grid = start + np.arange(256) * period / 256
    first = np.mean(np.interp(grid, time, value))
    last = np.mean(np.interp(grid + (periods - 1) * period, time, value))
    slope = (last - first) / ((periods - 1) * period)
    return value - slope * (time - start)


def fourier_amplitude(time, value, frequency, start, periods):
    """Amplitude of the component at frequency over whole periods from start."""
    time, value, frequency, start, periods = window(time, value, frequency, start, periods)
    points = 256 * periods
    grid = start + np.arange(points) * (periods / frequency / points)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(samples * phasor)))


def spur_dbc(kvco, amplitude, frequency):
    """Narrow-band FM sideband of a ripple of amplitude (V) at frequency (Hz)."""
    kvco = abs(measure._number(kvco, "kvco"))
    amplitude = measure._number(amplitude, "amplitude")
    frequency = measure._number(frequency, "frequency")
    if kvco == 0 or amplitude <= 0 or frequency <= 0:
        raise ValueError(f"spur needs a gain, an amplitude and a frequency above zero: "
                         f"{kvco}, {amplitude}, {frequency}")
    return float(20 * np.log10(kvco * amplitude / (2 * frequency)))


def gain(low, high, step):
    """Oscillator gain in Hz/V from frequencies at vctrl minus and plus step."""
    low = measure._number(low, "low frequency")
    high = measure._number(high, "high frequency")
    step = measure._number(step, "step")
    if step <= 0 or low <= 0 or high <= 0:
        raise ValueError("frequencies and step must be positive")
    return (high - low) / (2 * step)


def secant_slope(points):
    """Net charge per second of offset between the last two (offset, charge)
    points, which must rise as fb lags."""
    if len(points) < 2:
        raise ValueError("the secant needs two points")
    (x0, q0), (x1, q1) = [(measure._number(x, "offset"), measure._number(q, "charge"))
                          for x, q in points[-2:]]
    if x0 == x1 or q0 == q1:
        raise ValueError(f"the last two points give no slope: {points[-2:]}")
    slope = (q1 - q0) / (x1 - x0)
    if slope <= 0:
        raise ValueError(f"the net charge falls as fb lags: slope {slope:.3g} C/s")
    return slope


def next_offset(points, limit, slope=None):
    """Offset at which the net charge is zero, from the last point and the
    secant slope of the last two unless a slope is given. An estimate beyond
    +/- limit fails."""
    slope = secant_slope(points) if slope is None else measure._number(slope, "slope")
    if slope <= 0:
        raise ValueError(f"slope must be positive, not {slope}")
    offset, charge = (measure._number(value, "point") for value in points[-1])
    estimate = offset - charge / slope
    if abs(estimate) > limit:
        raise ValueError(f"the zero of the net charge lies beyond {limit * 1e12:.0f} ps: "
                         f"{estimate * 1e12:.1f} ps")
    return estimate


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def oscillator(corner, band, vctrl):
    """Oscillator, bias and the quad group load of bench osc, with each
    divide-by-16 as its clock input capacitance, as deck lines.

    The divide-by-16s draw no figure here, and their 2 GHz edges took half of
    each run's CPU time.
    """
    vdd = corner.vdd
    bits = "\n".join(f"vb{k}     band{k}  0      {vdd * ((band >> k) & 1)}" for k in range(4))
    return [f"""
vdd     vdd    0      {vdd}
vddl    vddl   0      {vdd}
vddb    vddb   0      {vdd}
xbias   vddb   0      vbp    vbndiv vbnbuf vvar   vmid   icp    ducq4_bias
xicp    icp    icp    0      0      sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16
vctrl   vctrl  0      {vctrl}
{bits}
xvco    vdd    0      vctrl  vvar   band0  band1  band2  band3  lp  ln  vbp 0  ducq4_vco
xcoil   lp     ln     0      ducq4_coil
xquad   vddl   0      lp     ln     vbndiv vbnbuf outi   outq   outib  outqb
+       outfb  outdm  ducq4_quad
cloadi  outi   0      100f
cloadib outib  0      100f
cloadq  outq   0      100f
cloadqb outqb  0      100f
cdivfb  outfb  0      {DIVIDER_INPUT}
cdivdm  outdm  0      {DIVIDER_INPUT}
.ic v(lp)=0.05 v(ln)=-0.05"""]


def tank_frequency(corner, band, vctrl, name, stop, cycles):
    data = transient(corner, name, oscillator(corner, band, vctrl), "4.5p", stop,
                     {"tank": "v(lp)-v(ln)"})
    late = data["time"] > stop / 2
    return measure.frequency(data["time"][late], data["tank"][late], 0.0, cycles)


def oscillator_gain(corner):
    """Band nearest the target at vmid, and the gain there from two runs."""
    counted = {}

    def frequency_of(band):
        if band not in counted:
            counted[band] = tank_frequency(corner, band, corner.vmid, f"band{band:02d}",
                                           3.2e-9, 4)
        return counted[band]

    band = search(frequency_of)
    low = tank_frequency(corner, band, corner.vmid - STEP, "gain_low", 6e-9, 10)
    high = tank_frequency(corner, band, corner.vmid + STEP, "gain_high", 6e-9, 10)
    return band, counted[band], gain(low, high, STEP)


def control_load(corner, band):
    """The oscillator's capacitance on vctrl at 3 MHz, from a small-signal run."""
    vdd = corner.vdd
    bits = "\n".join(f"vb{k}    band{k}  0      {vdd * ((band >> k) & 1)}" for k in range(4))
    body = f"""
vdd    vdd    0      {vdd}
{bits}
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
xicp   icp    icp    0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2
vctl   vctl   0      dc {corner.vmid} ac 1
xvco   vdd    0      vctl vvar band0 band1 band2 band3 lp ln vbp 0  ducq4_vco
xcoil  lp     ln     0  ducq4_coil
.control
set num_threads=1
ac lin 1 3meg 3meg
let load = -imag(i(vctl)) / (2 * pi * 3e6)
echo "control_load = $&load"
.endc"""
    load = printed(ngspice(corner, "load", body), ["control_load"])["control_load"]
    if not 0 < load < 1e-11:
        raise ValueError(f"capacitance on vctrl unreadable: {load}")
    return load


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

def detector(corner, start, load, analysis, enabled=True):
    """Detector and pump into the filter, fed as in the core: ref through the
    reference buffer from an off-chip source that starts at start, fb from the
    divide-by-16 on a 2 GHz clock, and the two logic dividers on ref and fb.
    The detector is enabled half a period before the reference starts, or
    held in reset throughout. Returns deck lines with the analysis given."""
    vdd, vmid = corner.vdd, corner.vmid
    high = PERIOD / 2 - REF_EDGE
    enable = start - PERIOD / 2
    en = f"pwl(0 0 {enable} 0 {enable + 50e-12} {vdd})" if enabled else "0"
    return f"""
vdd     vdd     0       {vdd}
xbias   vdd     0       vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias

* Hold the detector in reset through the operating point and the divider's start
ven     en      0       {en}

* off-chip reference and its buffer
vref    refsrc  0       pulse(0 {vdd} {start} {REF_EDGE} {REF_EDGE} {high} {PERIOD})
rref    refsrc  ref_clk 50
cpad    ref_clk 0       1p
xrefbuf vdd     0       ref_clk ref  ducq4_refbuf

* divided clock
vclk    clksrc  0       pulse(0 {vdd} {CLOCK_START} {EDGE} {EDGE} {CLOCK / 2 - EDGE} {CLOCK})
rclk    clksrc  fbclk   {SOURCE}
xdiv16  vdd     0       fbclk fb  ducq4_div16

* detector, pump and filter
xpfd    vdd     0       ref fb en up upb dn dnb  ducq4_pfd
xcp     vdd     0       up upb dn dnb cpout icp  ducq4_cp
vsense  cpout   filter  0
xlf     filter  vctrl   0  ducq4_lf
cvco    vctrl   0       {load}

* logic clock dividers
xlogic  vdd     0       ref clk_logic  ducq4_tspc2
xfbhalf vdd     0       fb  clk_fbh    ducq4_tspc2
cclk    clk_logic 0     {LOGIC_LOAD}
cfbh    clk_fbh   0     {LOGIC_LOAD}

* Filter preset to vmid, and 1 GOhm to define the tristate node at DC
vstart  start   0       {vmid}
rstart  filter  start   1g
.ic v(filter)={vmid} v(xlf.zero)={vmid} v(vctrl)={vmid}

.control
set num_threads=1
{analysis}
wrdata wave.txt v(ref) v(fb) v(vctrl)
.endc"""


def charge_deck(corner, start, load, cycles, settle):
    """Deck of a run that integrates the current into the filter over cycles
    whole reference cycles after settle, from mid-cycle to mid-cycle."""
    begin = start + (settle + 0.5) * PERIOD
    end = begin + cycles * PERIOD
    analysis = "\n".join([
        f"tran 1p {end + TAIL} 0 10p",
        f"meas tran charge integ i(vsense) from={begin} to={end}",
        f"let per_cycle = charge / {cycles}",
        'echo "net_charge = $&per_cycle"'])
    return detector(corner, start, load, analysis)


def edge_times(folder, corner):
    data = measure.read_columns(folder / "wave.txt", ["ref", "fb", "vctrl"])
    return (data["time"],
            measure.crossings(data["time"], data["ref"], corner.vmid, "rise"),
            measure.crossings(data["time"], data["fb"], corner.vmid, "rise"))


def reference_window(ref_edges, fb_edges, ref_start):
    """Start of the reference source that puts its edge at the detector on
    fb's second edge, and the earliest start of a window of one period that
    holds it, from a run whose reference source started at ref_start."""
    ref_edges = measure._edges(ref_edges, "reference edges")
    fb_edges = measure._edges(fb_edges, "divided edges")
    ref_start = measure._number(ref_start, "reference start")
    if fb_edges.size < 2:
        raise ValueError(f"fb gave {fb_edges.size} rising edges before {PHASE_STOP * 1e9:.1f} ns")
    delay = ref_edges[0] - ref_start
    if not 0 < delay < PERIOD / 4:
        raise ValueError(f"reference buffer delay unreadable: {delay * 1e12:.1f} ps")
    aligned = fb_edges[1] - delay
    earliest = aligned - PERIOD / 2
    if earliest < PERIOD / 2 + EDGE:
        raise ValueError(f"fb's second edge at {fb_edges[1] * 1e9:.3f} ns leaves the detector "
                         "no time in reset before the reference")
    return aligned, earliest


def phase(corner, load):
    """fb's phase after the operating point, from a run with the detector held
    in reset; returns the aligned start of the reference and the earliest."""
    analysis = f"tran 1p {PHASE_STOP} 0 10p"
    folder = ngspice(corner, "phase", detector(corner, PHASE_REF, load, analysis, enabled=False))
    _, ref_edges, fb_edges = edge_times(folder, corner)
    return reference_window(ref_edges, fb_edges, PHASE_REF)


def node_offset(corner, folder, start, cycles, settle):
    """Mean of fb minus ref at the detector's inputs over the integrated cycles."""
    time, edges_ref, edges_fb = edge_times(folder, corner)
    edges_ref = edges_ref[edges_ref > start + (settle + 0.5) * PERIOD][:cycles]
    if edges_ref.size < cycles:
        raise ValueError(f"{folder}: {edges_ref.size} reference edges for {cycles} cycles")
    return float(np.mean(measure.phase_offsets(edges_ref, edges_fb)))


def charge_run(corner, start, load, cycles, name, settle):
    """Net charge a cycle and the measured offset at the detector's inputs."""
    folder = ngspice(corner, name, charge_deck(corner, start, load, cycles, settle))
    charge = printed(folder, ["net_charge"])["net_charge"]
    return charge, node_offset(corner, folder, start, cycles, settle), folder


def wrapped(start, earliest):
    """A start of the reference moved by whole periods into the period from earliest."""
    return earliest + (start - earliest) % PERIOD


def first_step(point, limit):
    """Offset of the second short run, from the first point and the guessed
    slope, at least LEAST_STEP away from the first."""
    offset = measure._number(point[0], "offset")
    estimate = next_offset([point], limit, SLOPE_GUESS)
    if abs(estimate - offset) < LEAST_STEP:
        estimate = offset + (LEAST_STEP if estimate >= offset else -LEAST_STEP)
    return estimate


def lock(corner, load):
    """Offset of zero net charge by a secant on short runs, then on spur runs,
    which must confirm it. Short and spur runs integrate over different
    cycles, so the two are never paired in one secant step. The divider's
    phase after the operating point is not known, so a first run finds it, and
    the reference is moved rather than the clock, whose start the divider's
    phase does not follow."""
    limit = PERIOD / 2 - 4 * EDGE
    start, earliest = phase(corner, load)

    short, long, estimate = [], [], 0.0
    for run in range(RUNS):
        spur = bool(long) or (len(short) >= 2 and step < CLOSE)
        settle, cycles = (SETTLE, SPUR_CYCLES) if spur else (SHORT_SETTLE, COUNT)
        charge, offset, folder = charge_run(corner, start, load, cycles, f"charge{run}", settle)
        print(f"# offset {offset * 1e12:9.3f} ps  net charge {charge * 1e15:9.4f} fC"
              f"  over {cycles} cycles", file=sys.stderr)
        if abs(offset - estimate) > CLOCK / 4:
            raise ValueError(f"{folder}: offset {offset * 1e12:.1f} ps where "
                             f"{estimate * 1e12:.1f} ps was set; the divider started in "
                             "another state than in the first run")

        if not spur:
            short.append((offset, charge))
            estimate = first_step(short[0], limit) if len(short) == 1 else next_offset(short, limit)
        else:
            long.append((offset, charge))
            if len(long) == 1:
                estimate = next_offset(long, limit, secant_slope(short))
            else:
                estimate = next_offset(long, limit)
            if abs(estimate - offset) < TOLERANCE:
                return estimate, start, folder

        step = abs(estimate - offset)
        start = wrapped(start + offset - estimate, earliest)
    raise ValueError(f"no zero of the net charge within {RUNS} runs: {short + long}")


def spurs(folder, start):
    """Ripple at the reference and at half of it."""
    data = measure.read_columns(folder / "wave.txt", ["ref", "fb", "vctrl"])
    start = start + (SETTLE + 0.5) * PERIOD
    vctrl = detrend(data["time"], data["vctrl"], REFERENCE / 2, start, SPUR_CYCLES // 2)
    ripple = fourier_amplitude(data["time"], vctrl, REFERENCE, start, SPUR_CYCLES)
    half = fourier_amplitude(data["time"], vctrl, REFERENCE / 2, start, SPUR_CYCLES // 2)
    return ripple, half


def main():
    corner = Corner("pfdcp")
    with stage("pfdcp", "oscillator"):
        band, frequency, kvco = oscillator_gain(corner)
        load = control_load(corner, band)
    oscillator_cpu = sum(corner.cpu.values())
    with stage("pfdcp", "lock"):
        static, start, folder = lock(corner, load)
    ripple, half = spurs(folder, start)

    report("band", band)
    report("f_band_ghz", frequency / 1e9)
    report("kvco_mhz_per_v", kvco / 1e6)
    report("control_load_pf", load * 1e12)
    report("ripple_uv", ripple * 1e6)
    report("half_ripple_uv", half * 1e6)
    report("spur_dbc", spur_dbc(kvco, ripple, REFERENCE))
    report("half_spur_dbc", spur_dbc(kvco, half, REFERENCE / 2))
    report("static_offset_ps", static * 1e12)
    report("static_phase_ps", abs(static) * 1e12)
    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_oscillator_s", oscillator_cpu)
    report("cpu_lock_s", sum(corner.cpu.values()) - oscillator_cpu)
    report("cpu_s", sum(corner.cpu.values()))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"pfdcp: {error}")
