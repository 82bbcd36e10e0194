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
import noise
import osc_post
from spice import ROOT, Corner, ngspice, printed, report

RATIO       = 32
REFERENCES  = (121.875e6, 125e6, 128.125e6)
OFFSETS     = (0.9, -0.9)
COLD_STOP   = 24e-6

# A run that never settles or never raises lock prints this, so that the row
# fails rather than the bench.
NO_LOCK_US  = 1000
AC_POINTS   = "dec 50 100k 1g"

# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def band_table(corner):
    """Every band over the control window, from the oscillator bench's own deck."""
    lines = (ROOT / "benches" / "osc.sp").read_text().splitlines()[1:]
    body = [f".param vdd = {corner.vdd}"]
    body += [line for line in lines
             if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    folder = ngspice(corner, "bands", "\n".join(body))
    return osc_post.read_table(folder / "osc_table.txt")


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


def net_charge(corner, reference=125e6):
    """Charge a reference cycle into the filter with the detector's inputs in phase."""
    vdd, period = corner.vdd, 1 / reference
    high = period / 2 - 100e-12
    body = f"""
vdd    vdd    0      {vdd}
xbias  vdd    0      vbp vbn_div vbn_buf vvar vmid icp  ducq4_bias
ven    en     0      pwl(0 0 1n 0 1.1n {vdd})
vclk   clk    0      pulse(0 {vdd} 2n 100p 100p {high} {period})
rref   clk    ref    200
rfb    clk    fb     200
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
tran 1p {2e-9 + 9 * period} 0 10p
meas tran charge integ i(vsense) from={2e-9 + 2.5 * period} to={2e-9 + 8.5 * period}
let per_cycle = charge / 6
echo "net_charge = $&per_cycle"
.endc"""
    folder = ngspice(corner, "charge", body)
    return printed(folder, ["net_charge"])["net_charge"]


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
xvco   vdd    0      vctrl vvar {bits} lp ln vbp  ducq4_vco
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
xvco2  vdd    0      vctl2 vvar2 {bits} lp2 ln2 vbp2  ducq4_vco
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
    _, _, load = impedance(corner, band, vctrl, "load")
    return {
        "corner":          corner.name,
        "vdd":             corner.vdd,
        "temp":            corner.temp,
        "header":          str(corner.header),
        "netlist":         str(corner.netlist),
        "ratio":           RATIO,
        "bands":           {str(code): sorted(points) for code, points in bands.items()},
        "icp_up":          pumped["icp_up"],
        "icp_down":        pumped["icp_down"],
        "net_charge":      net_charge(corner),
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


def cold_start(corner, the_fit, reference, theta0, name):
    case = {"reference": reference, "mode": "cold", "theta0": theta0, "stop": COLD_STOP}
    return run_case(corner, the_fit, case, name)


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


def main():
    corner = Corner("model")
    try:
        table = band_table(corner)
        the_fit = fit(corner, table, 8, corner.vmid)
    except ValueError as error:
        sys.exit(f"model: {error}")
    (corner.folder / "fit.json").write_text(json.dumps(the_fit, indent=1))
    report("icp_up_ua", the_fit["icp_up"] * 1e6)
    report("icp_down_ua", the_fit["icp_down"] * 1e6)
    report("net_charge_fc", the_fit["net_charge"] * 1e15)
    report("vctrl_load_pf", the_fit["load"] * 1e12)

    # cold starts at the reference's ends and middle
    for reference in REFERENCES:
        tag = f"{reference / 1e6:.3f}".replace(".", "p")
        try:
            record = cold_start(corner, the_fit, reference, 0.0, f"cold_{tag}")
            report_lock(lock_time(record, reference))
            band, vctrl = locked_state(record)
            kvco = gain_at(table[band], vctrl)
            freqs, z, _ = impedance(corner, band, vctrl, f"z_{tag}")
            loop = linear.crossover(freqs, z, the_fit["icp_up"], kvco, RATIO, reference)
        except (ValueError, RuntimeError, OSError) as error:
            sys.exit(f"model: reference {reference / 1e6} MHz: {error}")
        if reference == REFERENCES[1]:
            nominal = (band, vctrl, kvco, freqs, z)
        report(f"band_{tag}", band)
        report(f"vctrl_{tag}_v", vctrl)
        report(f"kvco_{tag}_mhz_per_v", kvco / 1e6)
        report("bandwidth_mhz", loop.bandwidth / 1e6)
        report("phase_margin_deg", loop.phase_margin)

    # lock from phase offsets at the nominal reference
    for theta0 in OFFSETS:
        tag = ("plus" if theta0 > 0 else "minus") + f"{abs(theta0):.1f}".replace(".", "p")
        try:
            record = cold_start(corner, the_fit, REFERENCES[1], theta0, f"offset_{tag}")
            report_lock(lock_time(record, REFERENCES[1]))
        except (ValueError, RuntimeError, OSError) as error:
            sys.exit(f"model: offset {theta0} cycle: {error}")

    # random jitter at tt, an estimate
    if corner.name == "tt":
        try:
            figures = noise.budget(corner, *nominal, the_fit["icp_up"], the_fit["load"],
                                   REFERENCES[1])
        except (ValueError, RuntimeError, OSError) as error:
            sys.exit(f"model: noise budget: {error}")
        for name, value in figures.items():
            report(name, value)

    for name, seconds in corner.cpu.items():
        report(f"cpu_{name}_s", seconds)
    report("cpu_total_s", sum(corner.cpu.values()))


if __name__ == "__main__":
    main()
