# ==============================================================================
# model.py        behavioural loop fitted at the corner
# ==============================================================================

import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import linear
import loopmodel
import measure
from bands import search
from spice import (DIVIDER_INPUT, ROOT, Corner, counted_side_by_side, cpu_seconds, ngspice,
                   printed, report, stage)

RATIO       = 32
REFERENCES  = (121.875e6, 125e6, 128.125e6)
OFFSETS     = (0.9, -0.9)
COLD_STOP   = 24e-6
BANDS       = 16
WINDOW      = (0.4, 1.3)

# A chosen band is measured every CURVE_STEP out from vmid until its points
# hold the target, so the three points nearest the lock point span 0.2 V.
CURVE_STEP  = 0.1

# A run that never settles or never raises lock prints this, so that the row
# fails rather than the bench.
NO_LOCK_US  = 1000
AC_POINTS   = "dec 50 100k 1g"

# The pump gain is the charge slope over this phase error either way, near
# lock. The pulsing pump gives 1.3 to 1.6 times its DC current there.
PUMP_LAG    = 20e-12

# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def stand_in(line):
    """A divide-by-16 instance line as a capacitor of its clock input on its
    clock net; any other line as it is."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[-1] != "ducq4_div16":
        return line
    return f"c{fields[0][1:]}  {fields[3]}  0  {DIVIDER_INPUT}"


def oscillator_circuit(corner):
    """Bench osc's circuit: bias, oscillator and coil, loaded by the divider
    group, with each divide-by-16 stood in for by its clock input.

    No band figure reads fb or dm, and the dividers' 2 GHz edges took about
    half of every oscillator run's CPU time.
    """
    lines = (ROOT / "benches" / "osc.sp").read_text().splitlines()[1:]
    body = lines[:next(k for k, line in enumerate(lines) if line.strip().lower() == ".control")]
    return [f".param vdd = {corner.vdd}"] + [stand_in(line) for line in body
                                             if not line.lower().startswith(".include")]


def frequencies(corner, name, points):
    """Free-running frequency at each (band, vctrl) point, counted as bench osc
    counts its sweep: four cycles from 1.6 ns of a 3.2 ns run."""
    if not points:
        raise ValueError(f"{name}: no points to measure")
    lines = [".control", "set num_threads=1", "alter @vramp[pulse] = [ 0 0 0 1n 1n 1p 100n ]"]
    for k, (band, vctrl) in enumerate(points):
        if band not in range(BANDS):
            raise ValueError(f"{name}: band {band!r} is not a code 0 to {BANDS - 1}")
        lines += [f"alter vb{bit} dc = {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
        lines += [f"alter vctrl dc = {vctrl:.6f}",
                  "tran 4.5p 3.2n 0 4.5p",
                  "let t_start = 0",
                  "let t_stop = 0",
                  "meas tran t_start when v(vd)=0 rise=1 td=1.6n",
                  "meas tran t_stop when v(vd)=0 rise=5 td=1.6n",
                  "let freq = 0",
                  "if t_stop > t_start",
                  "  let freq = 4 / (t_stop - t_start)",
                  "end",
                  f'echo "point_{k} = $&freq"',
                  "destroy all"]
    lines.append(".endc")
    folder = ngspice(corner, name, "\n".join(oscillator_circuit(corner) + lines))
    values = printed(folder, [f"point_{k}" for k in range(len(points))])
    result = [values[f"point_{k}"] for k in range(len(points))]
    missed = [point for point, value in zip(points, result) if value <= 0]
    if missed:
        raise ValueError(f"{name}: the oscillator did not run at (band, vctrl) {missed}")
    return result


def next_points(points, target, vmid, step=CURVE_STEP, window=WINDOW):
    """Control voltages still to measure in a band: one step either side of
    vmid, then a step further out at a time until the points hold target."""
    volts = sorted(points)
    wanted = [round(vmid + side * step, 6) for side in (-1, 1)]
    wanted = [v for v in wanted if not any(abs(v - known) < 1e-6 for known in volts)]
    if wanted:
        return wanted
    freqs = [points[v] for v in volts]
    if target > max(freqs):
        edge = volts[-1]
        further = min(round(edge + step, 6), window[1])
    elif target < min(freqs):
        edge = volts[0]
        further = max(round(edge - step, 6), window[0])
    else:
        return []
    if abs(further - edge) < 1e-6:
        raise ValueError(f"the band misses {target / 1e9:.4f} GHz inside the window: "
                         f"{min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz")
    return [further]


def curve(corner, band, points, target, name):
    """A band's points, extended from those given (vmid's at least) out past
    target."""
    points = dict(points)
    for run in range(BANDS):
        wanted = next_points(points, target, corner.vmid)
        if not wanted:
            return points
        measured = frequencies(corner, f"{name}_{run}", [(band, v) for v in wanted])
        points.update(zip(wanted, measured))
    raise ValueError(f"band {band}: no end to the curve")


def cover(corner, band, points, vctrl, name, step=CURVE_STEP, window=WINDOW):
    """A band's points, extended a step at a time until they hold vctrl, so
    that the gain there is read between points."""
    points = dict(points)
    for run in range(BANDS):
        volts = sorted(points)
        if volts[0] <= vctrl <= volts[-1]:
            return points
        if vctrl > volts[-1]:
            edge, further = volts[-1], min(round(volts[-1] + step, 6), window[1])
        else:
            edge, further = volts[0], max(round(volts[0] - step, 6), window[0])
        if abs(further - edge) < 1e-6:
            raise ValueError(f"band {band}: vctrl {vctrl:.4f} V lies outside the window")
        points[further] = frequencies(corner, f"{name}_{run}", [(band, further)])[0]
    raise ValueError(f"band {band}: no end to the curve")


def control_for(points, target):
    """vctrl for target, linear between the bracketing points of a rising curve."""
    volts = np.array(sorted(points), dtype=float)
    freqs = np.array([points[v] for v in volts])
    if volts.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"the curve does not rise with vctrl: {points}")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"the curve spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz "
                         f"and misses {target / 1e9:.4f} GHz")
    return float(np.interp(target, freqs, volts))


def search_at_vmid(corner, target, name):
    """The band that the power-up search chooses, each band counted at vmid
    once in a run of its own; returns the band and the counts."""
    counted = {}

    def count(band):
        if band not in counted:
            counted[band] = frequencies(corner, f"{name}{band:02d}", [(band, corner.vmid)])[0]
        return counted[band]

    return search(count, target), counted


def band_table(corner, targets):
    """Every band at vmid for the search, and a curve for each band that the
    search chooses at targets. Returns band -> {vctrl: freq} and the choices."""
    at_vmid = frequencies(corner, "bands_vmid", [(band, corner.vmid) for band in range(BANDS)])
    table = {band: {corner.vmid: freq} for band, freq in enumerate(at_vmid)}
    chosen = {}
    for target in targets:
        band = search(lambda code: at_vmid[code], target)
        chosen[target] = band
        table[band] = curve(corner, band, table[band], target, f"curve{band:02d}_{target / 1e6:.0f}")
    return table, chosen


def pairs(table):
    """A table of band -> {vctrl: freq} as the fit takes it."""
    return {band: sorted(points.items()) for band, points in table.items()}


def pump(corner):
    """Pump currents, idle leakage, vmid and its source resistance, hold switch resistance."""
    vdd, vmid = corner.vdd, corner.vmid
    body = f"""
vdd    vdd    0      {vdd}
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
ivmid  0      vmid   dc 0
vup    up     0      0
vupb   upb    0      {vdd}
vdn    dn     0      0
vdnb   dnb    0      {vdd}
xcp    vdd    0      up upb dn dnb cpo icp  ducq4_cp
vcpo   cpo    0      {vmid}

* hold switch on, between ideal sources 10 mV apart
vhon   hon    0      {vdd}
vhmid  hmid   0      {vmid}
vhcp   hcp    0      {vmid + 0.01}
xhold  vdd    0      hon hcp hmid  ducq4_hold

.control
set num_threads=1
op
let leak = i(vcpo)
let mid = v(vmid)
let ron = 0.01 / abs(i(vhcp))
set leakage = "$&leak"
set vmid = "$&mid"
set hold_resistance = "$&ron"
alter ivmid dc = 10e-6
op
let rmid = (v(vmid) - $vmid) / 10e-6
set vmid_resistance = "$&rmid"
alter ivmid dc = 0
alter vup dc = {vdd}
alter vupb dc = 0
op
let up = i(vcpo)
set icp_up = "$&up"
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let down = -i(vcpo)
set icp_down = "$&down"
echo "leakage = $leakage"
echo "vmid = $vmid"
echo "vmid_resistance = $vmid_resistance"
echo "hold_resistance = $hold_resistance"
echo "icp_up = $icp_up"
echo "icp_down = $icp_down"
.endc"""
    folder = ngspice(corner, "pump", body)
    return printed(folder, ["leakage", "vmid", "vmid_resistance", "hold_resistance",
                            "icp_up", "icp_down"])


def detector_deck(corner, reference, analysis, lag=0.0):
    """The detector driving the pump into the filter, its inputs from two
    clocks at reference with fb lag seconds behind ref, en raised at 1 ns,
    with the analysis lines given. vsense reads the current from cpout into
    the filter."""
    vdd, period = corner.vdd, 1 / reference
    high = period / 2 - 100e-12
    return f"""
vdd    vdd    0      {vdd}
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
ven    en     0      pwl(0 0 1n 0 1.1n {vdd})
vclk   clk    0      pulse(0 {vdd} 2n 100p 100p {high} {period})
vlate  late   0      pulse(0 {vdd} {2e-9 + lag:.6g} 100p 100p {high} {period})
rref   clk    ref    200
rfb    late   fb     200
xpfd   vdd    0      ref fb en up upb dn dnb  ducq4_pfd
xcp    vdd    0      up upb dn dnb cpout icp  ducq4_cp
vsense cpout  filter 0
xlf    filter vctrl  0  ducq4_lf
cload  vctrl  0      1p

* Start the filter at vmid through 1 GOhm, which defines the tristate output
* at DC and moves under 0.01 fC a cycle.
vstart start  0      {corner.vmid}
rstart filter start  1g

.control
set num_threads=1
{analysis}
.endc"""


def net_charge(corner, reference=125e6, lag=0.0, name="charge"):
    """Charge a reference cycle into the filter with fb lag seconds behind ref."""
    period = 1 / reference
    analysis = "\n".join([
        f"tran 1p {2e-9 + 9 * period} 0 10p",
        f"meas tran charge integ i(vsense) from={2e-9 + 2.5 * period} to={2e-9 + 8.5 * period}",
        "let per_cycle = charge / 6",
        'echo "net_charge = $&per_cycle"'])
    folder = ngspice(corner, name, detector_deck(corner, reference, analysis, lag))
    return printed(folder, ["net_charge"])["net_charge"]


def pump_gain(corner, zero_charge, reference=125e6, lag=PUMP_LAG):
    """(up, down) charge a cycle for each second of phase error, fb late and
    fb early, from the detector pulsing into the filter."""
    late = net_charge(corner, reference, lag, "charge_late")
    early = net_charge(corner, reference, -lag, "charge_early")
    return slopes(zero_charge, late, early, lag)


def slope_analysis(corner, reference=125e6, lag=PUMP_LAG):
    """Analysis lines for the detector deck that print pump_gain, the mean of
    the up and down gains, from a run with fb late and a run with fb early."""
    period = 1 / reference
    high = period / 2 - 100e-12
    start, stop = 2e-9 + 2.5 * period, 2e-9 + 8.5 * period
    # The first run's measure stays in that run's plot, so it is carried
    # into the second as a variable.
    return "\n".join([
        f"tran 1p {2e-9 + 9 * period} 0 10p",
        f"meas tran charge_late integ i(vsense) from={start} to={stop}",
        'set late = "$&charge_late"',
        f"alter @vlate[pulse] = [ 0 {corner.vdd} {2e-9 - lag:.6g} 100p 100p {high:.6g} {period:.6g} ]",
        f"tran 1p {2e-9 + 9 * period} 0 10p",
        f"meas tran charge_early integ i(vsense) from={start} to={stop}",
        f"let gain = ($late - charge_early) / 6 / {2 * lag:.6g}",
        'echo "pump_gain = $&gain"',
        'echo "pump_gain $&gain" >> results.txt'])


def slope_deck(corner, reference=125e6, lag=PUMP_LAG):
    """The detector deck with fb lag late, then lag early, printing pump_gain."""
    return detector_deck(corner, reference, slope_analysis(corner, reference, lag), lag)


def charge_slope(corner, reference=125e6, lag=PUMP_LAG):
    """Mean of the up and down pump gains, from fb late and fb early alone."""
    gain = printed(ngspice(corner, "pump_gain", slope_deck(corner, reference, lag)),
                   ["pump_gain"])["pump_gain"]
    if not 0 < gain < 2e-3:
        raise ValueError(f"pump gain unreadable: {gain:.3g} A")
    return gain


def slopes(zero_charge, late, early, lag):
    """(up, down) pump gain in A from the charges at +lag, 0 and -lag."""
    up = (late - zero_charge) / lag
    down = (zero_charge - early) / lag
    if not (0 < up < 2e-3 and 0 < down < 2e-3):
        raise ValueError(f"pump gain unreadable: up {up:.3g} A, down {down:.3g} A "
                         f"from charges {early:.3g}, {zero_charge:.3g}, {late:.3g} C")
    return up, down


def impedance(corner, band, vctrl, name):
    """Transimpedance from a current into cpout to vctrl, the node that the
    oscillator sees, with pump, hold, filter and oscillator attached, and the
    oscillator's own capacitance on vctrl at 3 MHz."""
    vdd = corner.vdd
    bits = " ".join(f"b{k}" for k in range(4))
    words = "\n".join(f"vb{k}    b{k}     0      {vdd * ((band >> k) & 1)}" for k in range(4))
    body = f"""
vdd    vdd    0      {vdd}
{words}

* loop side of cpout
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
vup    up     0      0
vupb   upb    0      {vdd}
vdn    dn     0      0
vdnb   dnb    0      {vdd}
xcp    vdd    0      up upb dn dnb cpo icp  ducq4_cp
xhold  vdd    0      0 cpo vmid  ducq4_hold
xlf    cpo    vctrl  0  ducq4_lf
xvco   vdd    0      vctrl vvar {bits} lp ln vbp 0  ducq4_vco
xcoil  lp     ln     0  ducq4_coil

* The inductor sets cpout's operating point and is open at loop frequencies.
* The loop gain is read at vctrl, behind R3 and the oscillator's load, not at
* cpout.
vset   set    0      {vctrl}
lset   set    cpo    1e6
iac    0      cpo    dc 0 ac 1

* second oscillator for its load alone
xbias2 vdd    0      vbp2 vbn_div2 vbn_buf2 vvar2 vmid2 icp2  ducq4_bias
xicp2  icp2   icp2   0  0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2
vctl2  vctl2  0      dc {vctrl} ac 1
xvco2  vdd    0      vctl2 vvar2 {bits} lp2 ln2 vbp2 0  ducq4_vco
xcoil2 lp2    ln2    0  ducq4_coil

.control
set num_threads=1
ac {AC_POINTS}
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
let load = -imag(i(vctl2)) / (2 * pi * real(frequency))
wrdata z.txt z_real z_imag load
.endc"""
    folder = ngspice(corner, name, body)
    data = measure.read_columns(folder / "z.txt", ["z_real", "z_imag", "load"])
    freqs = data["time"]
    load = float(np.interp(np.log(3e6), np.log(freqs), data["load"]))
    if not 0 < load < 1e-11:
        raise ValueError(f"capacitance on vctrl unreadable: {load}")
    return freqs, data["z_real"] + 1j * data["z_imag"], load


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(corner, bands, band, vctrl):
    """The model's parameters at this corner, all measured in this run. bands maps
    each band to its (vctrl, frequency) points; the oscillator's load on vctrl is
    taken at band and vctrl."""
    pumped = pump(corner)
    _, _, load = impedance(corner, band, vctrl, "fit_load")
    charge = net_charge(corner)
    up, down = pump_gain(corner, charge)
    return {
        "corner":          corner.name,
        "vdd":             corner.vdd,
        "temp":            corner.temp,
        "header":          str(corner.header),
        "netlist":         str(corner.netlist),
        "ratio":           RATIO,
        "bands":           {str(code): sorted(points) for code, points in bands.items()},
        "icp_up":          up,
        "icp_down":        down,
        "icp_up_dc":       pumped["icp_up"],
        "icp_down_dc":     pumped["icp_down"],
        "net_charge":      charge,
        "leakage":         pumped["leakage"],
        "load":            load,
        "vmid":            pumped["vmid"],
        "vmid_resistance": pumped["vmid_resistance"],
        "hold_resistance": pumped["hold_resistance"],
    }


def gain_at(points, vctrl):
    """Slope of a band's frequency at vctrl, from a quadratic through the three
    nearest points of its table."""
    array = np.asarray(sorted(points), dtype=float)
    if array.ndim != 2 or array.shape[0] < 3 or array.shape[1] != 2:
        raise ValueError("a band needs at least three (vctrl, freq) points")
    if not array[0, 0] <= vctrl <= array[-1, 0]:
        raise ValueError(f"vctrl {vctrl} lies outside the band's points")
    nearest = np.sort(np.argsort(np.abs(array[:, 0] - vctrl))[:3])
    volts, freqs = array[nearest].T
    a, b, _ = np.polyfit(volts, freqs, 2)
    return float(2 * a * vctrl + b)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def lock_time(record, reference):
    """Time from reset to lock, the later of the flag and the 10 ps criterion;
    None when the run ends unlocked or unsettled."""
    try:
        return loopmodel.lock_time(record, reference) - loopmodel.RESET_RELEASE
    except ValueError:
        return None


def cold_start(corner, table, the_fit, reference, theta0, name):
    """A cold start. One that ends in a band with no curve gets the band's
    curve measured and runs again."""
    case = {"reference": reference, "mode": "cold", "theta0": theta0, "stop": COLD_STOP}
    record = run_case(corner, the_fit, case, name)
    band = int(round(record["band"][-1]))
    if len(table[band]) < 3:
        print(f"model: {name} ended in band {band}, which the search at vmid did not choose; "
              "its curve is measured and the start run again", file=sys.stderr)
        table[band] = curve(corner, band, table[band], RATIO * reference,
                            f"curve{band:02d}_{RATIO * reference / 1e6:.0f}")
        the_fit["bands"][str(band)] = sorted(table[band].items())
        record = run_case(corner, the_fit, case, f"{name}_again")
    return record


def run_case(corner, the_fit, case, name):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = loopmodel.run(the_fit, case, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return record


def locked_state(record):
    """Band at the end of a run and the mean control voltage over its last
    microsecond in that band."""
    band = int(round(record["band"][-1]))
    tail = (record["time"] >= record["time"][-1] - 1e-6) & (np.round(record["band"]) == band)
    return band, float(np.mean(record["vctrl"][tail]))


def report_lock(seconds):
    if seconds is None:
        print("model: the run ended unlocked or unsettled", file=sys.stderr)
    report("lock_us", NO_LOCK_US if seconds is None else seconds * 1e6)


def reference_tag(reference):
    return f"{reference / 1e6:.3f}".replace(".", "p")


def offset_tag(theta0):
    return ("plus" if theta0 > 0 else "minus") + f"{abs(theta0):.1f}".replace(".", "p")


def starts_ahead(corner, the_fit, starts):
    """Every cold start on the fit as it stands, side by side, each record with
    its run's CPU seconds. starts maps a run name to (reference, theta0)."""
    loopmodel.build_oscillator()
    loopmodel.build_logic()
    return counted_side_by_side(corner, {
        name: (run_case, the_fit, {"reference": reference, "mode": "cold", "theta0": theta0,
                                   "stop": COLD_STOP}, name)
        for name, (reference, theta0) in starts.items()})


def taken_start(corner, table, the_fit, ahead, name, reference, theta0):
    """The cold start name as cold_start would give it, from the run made ahead
    while that still holds.

    A start that ends in a band with no curve gets the curve, which changes
    the fit, so that start and every later one run again through cold_start.
    """
    if name in ahead:
        record, cpu = ahead.pop(name)
        if len(table[int(round(record["band"][-1]))]) >= 3:
            corner.cpu.update(cpu)
            return record
        print(f"model: {name} ended in a band without a curve, so it and the later cold "
              "starts run again one at a time", file=sys.stderr)
        ahead.clear()
    return cold_start(corner, table, the_fit, reference, theta0, name)


def main():
    corner = Corner("model")
    try:
        with stage("model", "band table"):
            table, _ = band_table(corner, [RATIO * reference for reference in REFERENCES])
        with stage("model", "fit"):
            the_fit = fit(corner, pairs(table), 8, corner.vmid)
    except ValueError as error:
        sys.exit(f"model: {error}")
    (corner.folder / "fit.json").write_text(json.dumps(the_fit, indent=1))
    report("icp_up_ua", the_fit["icp_up"] * 1e6)
    report("icp_down_ua", the_fit["icp_down"] * 1e6)
    report("icp_up_dc_ua", the_fit["icp_up_dc"] * 1e6)
    report("icp_down_dc_ua", the_fit["icp_down_dc"] * 1e6)
    report("net_charge_fc", the_fit["net_charge"] * 1e15)
    report("vctrl_load_pf", the_fit["load"] * 1e12)

    # cold starts at the reference's ends and middle, and from phase offsets
    starts = {f"cold_{reference_tag(reference)}": (reference, 0.0) for reference in REFERENCES}
    starts.update({f"offset_{offset_tag(theta0)}": (REFERENCES[1], theta0) for theta0 in OFFSETS})
    try:
        with stage("model", "cold starts"):
            ahead = starts_ahead(corner, the_fit, starts)
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model: cold starts: {error}")

    # lock points at the reference's ends and middle
    for reference in REFERENCES:
        tag = reference_tag(reference)
        try:
            record = taken_start(corner, table, the_fit, ahead, f"cold_{tag}", reference, 0.0)
            report_lock(lock_time(record, reference))
            band, vctrl = locked_state(record)
            table[band] = cover(corner, band, table[band], vctrl, f"cover{band:02d}_{tag}")
            kvco = gain_at(table[band].items(), vctrl)
            with stage("model", f"impedance at {reference / 1e6:.3f} MHz"):
                freqs, z, _ = impedance(corner, band, vctrl, f"z_{tag}")
            loop = linear.crossover(freqs, z, the_fit["icp_up"], kvco, RATIO, reference)
        except (ValueError, RuntimeError, OSError) as error:
            sys.exit(f"model: reference {reference / 1e6} MHz: {error}")
        report(f"band_{tag}", band)
        report(f"vctrl_{tag}_v", vctrl)
        report(f"kvco_{tag}_mhz_per_v", kvco / 1e6)
        report("bandwidth_mhz", loop.bandwidth / 1e6)
        report("phase_margin_deg", loop.phase_margin)

    # lock from phase offsets at the nominal reference
    for theta0 in OFFSETS:
        try:
            record = taken_start(corner, table, the_fit, ahead, f"offset_{offset_tag(theta0)}",
                                 REFERENCES[1], theta0)
            report_lock(lock_time(record, REFERENCES[1]))
        except (ValueError, RuntimeError, OSError) as error:
            sys.exit(f"model: offset {theta0} cycle: {error}")

    (corner.folder / "fit.json").write_text(json.dumps(the_fit, indent=1))
    report("band_points", sum(len(points) for points in table.values()))
    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", cpu_seconds())


if __name__ == "__main__":
    main()
