# ==============================================================================
# loopmodel.py        behavioural loop runs in ngspice
# ==============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parent.parent
MODEL    = ROOT / "model"
BUILD    = ROOT / "build" / "model"
TEMPLATE = MODEL / "ducq4_model.spice"
OSC_VA   = MODEL / "ducq4_osc.va"
WRAPPER  = MODEL / "ducq4_ctrl_cosim.sv"
RTL      = ROOT / "rtl"

BANDS         = 16
RATIO         = 32
RESET_RELEASE = 50e-9
PRESET_END    = 1e-9
CLOCK_POINTS  = 40        # time points a clk_logic period, at least
SETTLE_CYCLES = 40        # reference cycles judged at the end of a run
PHASE_WINDOW  = 10e-12    # lock's phase criterion (s)

FIT_NUMBERS = ("vdd", "temp", "ratio", "icp_up", "icp_down", "net_charge", "leakage",
               "load", "vmid", "vmid_resistance", "hold_resistance")
PROBES  = ("vctrl", "cpout", "theta", "fosc", "hold", "en",
           "band0", "band1", "band2", "band3", "lock", "lol")
RESULTS = ("time", "vctrl", "cpout", "theta", "f_osc", "hold", "en", "band", "lock", "lol")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Fit and case
# ------------------------------------------------------------------------------

def load_fit(path):
    """The fit file at path, checked."""
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"fit {path} unreadable: {error}") from None
    return check_fit(fit)


def check_fit(fit):
    if not isinstance(fit, dict):
        raise ValueError("the fit is not a table")
    missing = [key for key in ("corner", "header", "netlist", "bands") + FIT_NUMBERS
               if key not in fit]
    if missing:
        raise ValueError(f"the fit lacks {', '.join(missing)}")
    for key in FIT_NUMBERS:
        value = fit[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"fit {key} is not a number: {value!r}")
    for key in ("icp_up", "icp_down", "load", "vmid", "vmid_resistance", "hold_resistance"):
        if fit[key] <= 0:
            raise ValueError(f"fit {key} must be positive, got {fit[key]}")
    if fit["ratio"] != RATIO:
        raise ValueError(f"fit ratio is {fit['ratio']}, the loop divides by {RATIO}")
    bands = fit["bands"]
    codes = {str(code) for code in range(BANDS)}
    if not isinstance(bands, dict) or not bands or not set(bands) <= codes:
        raise ValueError(f"fit bands must hold some of the codes 0 to {BANDS - 1}")
    for code in fit_codes(fit):
        band_curve(fit, code)
    return fit


def fit_codes(fit):
    return sorted(int(code) for code in fit["bands"])


def band_curve(fit, code):
    """The band's points as two arrays, vctrl (V) and frequency (Hz), checked.

    A band that the loop runs in needs a curve of three points or more. One
    that only the search visits, with vctrl held at vmid, may hold just its
    point there, which the model reads as a flat curve.
    """
    points = fit["bands"][str(code)]
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"band {code} points are not number pairs: {points!r}") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] in (0, 2):
        raise ValueError(f"band {code} needs one [vctrl, f_osc] pair or at least 3")
    volts, freqs = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(freqs <= 0):
        raise ValueError(f"band {code} holds a value that is not a positive number")
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"band {code} points do not rise in vctrl")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"band {code} frequency does not rise with vctrl")
    return volts, freqs


def control_voltage(fit, code, frequency):
    """vctrl that gives frequency in the band, linear between its points."""
    volts, freqs = band_curve(fit, code)
    if not freqs[0] <= frequency <= freqs[-1]:
        raise ValueError(f"band {code} spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz "
                         f"and misses {frequency / 1e9:.4f} GHz")
    return float(np.interp(frequency, freqs, volts))


def check_case(case):
    for key in ("reference", "mode", "theta0", "stop"):
        if key not in case:
            raise ValueError(f"the case lacks {key}")
    numbers = ("reference", "theta0", "stop") + (("vctrl0", "en_at") if case["mode"] == "step" else ())
    for key in numbers:
        value = case.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"case {key} is not a number: {value!r}")
    if case["mode"] not in ("cold", "step"):
        raise ValueError(f"mode must be cold or step, got {case['mode']!r}")
    if not case["reference"] > 0 or not case["stop"] > 0:
        raise ValueError("reference and stop must be positive")
    if not abs(case["theta0"]) < 1:
        raise ValueError(f"theta0 is {case['theta0']}, the detector holds less than one cycle")
    if case["mode"] == "step":
        for key in ("band", "vctrl0", "en_at"):
            if key not in case:
                raise ValueError(f"a step case needs {key}")
        if case["band"] not in range(BANDS):
            raise ValueError(f"band {case['band']!r} is not a code 0 to {BANDS - 1}")
        if not 2 * PRESET_END <= case["en_at"] < case["stop"]:
            raise ValueError(f"en_at must lie between {2 * PRESET_END} s and stop")
    return case


def kit_path(text):
    """A fit's path, with $VARIABLES expanded and taken from the root when relative."""
    path = Path(os.path.expandvars(str(text)))
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    return path


# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

def stale(target, sources):
    return not target.is_file() or any(source.stat().st_mtime > target.stat().st_mtime
                                       for source in sources)


def build_oscillator():
    target = BUILD / "ducq4_osc.osdi"
    if stale(target, [OSC_VA]):
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(f".{os.getpid()}.osdi")
        result = subprocess.run(["openvaf", str(OSC_VA), "-o", str(partial)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not partial.is_file():
            raise ModelError(f"openvaf failed on {OSC_VA}: {result.stdout}{result.stderr}")
        partial.replace(target)
    return target


def logic_sources():
    if not WRAPPER.is_file():
        raise ModelError(f"the logic wrapper {WRAPPER} is missing, so a cold start cannot run")
    sources = sorted(RTL.glob("*.sv")) + sorted(RTL.glob("*.v"))
    if not sources:
        raise ModelError(f"no logic sources in {RTL}")
    return [WRAPPER] + sources


def build_logic():
    """The wrapper and rtl/ compiled by Verilator into a d_cosim library."""
    sources = logic_sources()
    target = BUILD / "ducq4_ctrl.so"
    if not stale(target, sources):
        return target
    top = re.search(r"^\s*module\s+(\w+)", WRAPPER.read_text(), re.M)
    if top is None:
        raise ModelError(f"no module in {WRAPPER}")
    folder = BUILD / f"logic_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", top[1], "--build-jobs", "2",
               "-Wno-fatal"] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = BUILD / "ducq4_ctrl.log"
    log.write_text(result.stdout + result.stderr)

    # vlnggen names its library after the first .v argument, so with .sv
    # sources alone it writes one called .so.
    library = folder / ".so"
    if result.returncode != 0 or not library.is_file():
        raise ModelError(f"vlnggen failed, see {log}")
    library.replace(target)
    shutil.rmtree(folder)
    return target


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def band_expression(fit):
    """Frequency in GHz of the selected band, as a B-source expression.

    Each curve is extended flat a volt beyond its end points, because pwl()
    in ngspice extrapolates the end segments.
    """
    terms = []
    for code in fit_codes(fit):
        volts, freqs = band_curve(fit, code)
        pairs = [(volts[0] - 1, freqs[0])] + list(zip(volts, freqs)) + [(volts[-1] + 1, freqs[-1])]
        table = ", ".join(f"{v:.6g}, {f / 1e9:.9g}" for v, f in pairs)
        weight = " * ".join(f"v(band{k})" if code >> k & 1 else f"(1 - v(band{k}))"
                            for k in range(4))
        terms.append(f"{weight}\n+   * pwl(v(vctrl), {table})")
    return "\n+ + ".join(terms)


def step_controls(fit, case):
    bits = [case["band"] >> k & 1 for k in range(4)]
    lines = ["* band fixed, hold low, en at en_at"]
    lines += [f"vband{k}   band{k}   0  {bit}" for k, bit in enumerate(bits)]
    lines += ["vhold    hold      0  0",
              f"ven      en        0  pwl(0 0 {case['en_at']:.6e} 0 {case['en_at'] + 100e-12:.6e} 1)",
              "vlock    lock      0  0",
              "vlol     lol       0  0",
              "",
              "* filter preset",
              "* The switch holds cpout for the first nanosecond, so the kit resistors'",
              "* inner nodes, which uic starts at 0 V, settle to the preset.",
              f"vpreset  preset    0  {case['vctrl0']:.6f}",
              f"vrelease release   0  pwl(0 1 {PRESET_END:.3e} 1 {PRESET_END + 50e-12:.3e} 0)",
              "spreset  preset    cpout  release  0  preset_switch",
              ".model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)"]
    return "\n".join(lines)


def cold_controls(fit, case, library):
    # d_cosim takes each vector MSB first.
    inputs = ["idle"] * 12 + ["rst_n", "clk_fbh", "clk_logic"]
    outputs = [f"rdata{k}" for k in range(7, -1, -1)] + [
        "lol_d", "lock_d", "band3_d", "band2_d", "band1_d", "band0_d", "en_d", "hold_d"]
    analog = ["hold", "en", "band0", "band1", "band2", "band3", "lock", "lol"]
    return "\n".join([
        "* reset, clocks, idle register port",
        f"vrst     rst_a     0  pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 100e-12:.3e} 1)",
        "aclocks  [clk_logic_a clk_fbh_a rst_a]  [clk_logic clk_fbh rst_n]  model_adc",
        "aidle    idle      model_low",
        "",
        "* sequencer and lock detector",
        f"alogic   [{' '.join(inputs)}]",
        f"+        [{' '.join(outputs)}]  model_logic",
        f"aout     [{' '.join(name + '_d' for name in analog)}]",
        f"+        [{' '.join(analog)}]  model_dac",
        "",
        "* Every XSPICE delay is set here, because each defaults to 1 ns.",
        ".model model_adc   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)",
        ".model model_low   d_pulldown",
        f'.model model_logic d_cosim(simulation="{library}" delay=1e-11)',
        ".model model_dac   dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=2e-10 t_fall=2e-10)"])


def time_step(case):
    """Largest step, CLOCK_POINTS to a clk_logic period of two reference cycles."""
    return 2 / case["reference"] / CLOCK_POINTS


def write_deck(fit, case, folder, library=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if case["mode"] == "step":
        controls = step_controls(fit, case)
        start = case["vctrl0"]
    else:
        controls = cold_controls(fit, case, library)
        start = 0.0
    initial = (f"v(cpout)={start:.6f} v(vctrl)={start:.6f} v(xlf.zero)={start:.6f} "
               f"v(theta)={case['theta0']:.9g} v(divided)=0")
    fields = {
        "title":           f"{fit['corner']} {case['mode']} at {case['reference'] / 1e6:.4f} MHz",
        "header":          kit_path(fit["header"]),
        "netlist":         kit_path(fit["netlist"]),
        "vdd":             f"{fit['vdd']:.6g}",
        "reference":       f"{case['reference']:.9g}",
        "ratio":           f"{fit['ratio']}",
        "theta0":          f"{case['theta0']:.9g}",
        "icp_up":          f"{fit['icp_up']:.6g}",
        "icp_down":        f"{fit['icp_down']:.6g}",
        "net_charge":      f"{fit['net_charge']:.6g}",
        "leakage":         f"{fit['leakage']:.6g}",
        "load":            f"{fit['load']:.6g}",
        "vmid":            f"{fit['vmid']:.6g}",
        "vmid_resistance": f"{fit['vmid_resistance']:.6g}",
        "hold_resistance": f"{fit['hold_resistance']:.6g}",
        "bands":           band_expression(fit),
        "controls":        controls,
        "initial":         initial,
        "step":            f"{time_step(case):.6e}",
        "stop":            f"{case['stop']:.6e}",
        "output":          "out.txt",
    }
    text = TEMPLATE.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise ModelError(f"deck fields left unfilled: {left}")
    deck = folder / "model.sp"
    deck.write_text(text)
    return deck


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read_output(path, probes=PROBES):
    """Columns of a wrdata file written with one time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    names = lines[0].split()
    expected = ["time"] + [f"v({probe})" for probe in probes]
    if names != expected:
        raise ModelError(f"{path} has columns {names}, expected {expected}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unparsed line: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(expected):
        raise ModelError(f"{path} holds no complete table")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path} holds a value that is not finite or a time that does not rise")
    return {name: table[:, k] for k, name in enumerate(["time"] + list(probes))}


def check_log(text, returncode):
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error", line, re.I)
              or re.search(r"aborted|timestep too small|fatal|can't find|not found|unknown",
                           line, re.I)]
    if returncode != 0 or errors:
        raise ModelError(f"ngspice failed (exit {returncode}): {errors[:4]}")


def run(fit, case, folder):
    """One model run in folder; the waveforms by name."""
    fit = check_fit(fit)
    case = check_case(dict(case))
    # A cold start may search any band; a step stays in its own.
    needed = list(range(BANDS)) if case["mode"] == "cold" else [case["band"]]
    if not set(needed) <= set(fit_codes(fit)):
        raise ValueError(f"the fit lacks bands {sorted(set(needed) - set(fit_codes(fit)))}")
    if case["mode"] == "step" and band_curve(fit, case["band"])[0].size < 3:
        raise ValueError(f"band {case['band']} has no curve to run in")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_oscillator()
    library = build_logic() if case["mode"] == "cold" else None
    deck = write_deck(fit, case, folder, library)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        f"osdi {osdi}\n")
    (folder / "out.txt").unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    check_log(log, result.returncode)

    data = read_output(folder / "out.txt")
    if data["time"][-1] < case["stop"] * (1 - 1e-6):
        raise ModelError(f"the run stopped at {data['time'][-1]:.4g} s of {case['stop']:.4g} s")
    bits = [np.rint(data[f"band{k}"]).astype(int) for k in range(4)]
    return {
        "time":  data["time"],
        "vctrl": data["vctrl"],
        "cpout": data["cpout"],
        "theta": data["theta"],
        "f_osc": data["fosc"] * 1e9,
        "hold":  data["hold"],
        "en":    data["en"],
        "band":  sum(bit << k for k, bit in enumerate(bits)),
        "lock":  (data["lock"] > 0.5).astype(int),
        "lol":   (data["lol"] > 0.5).astype(int),
    }


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _trace(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError(f"{name} must be a series as long as time")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} or time holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    return time, values


def flag_time(time, flag):
    """When flag last rose; it must be high at the end of the run."""
    time, flag = _trace(time, flag, "flag")
    high = flag > 0.5
    if not high[-1]:
        raise ValueError("the flag is low at the end of the run")
    low = np.nonzero(~high)[0]
    if low.size == 0:
        raise ValueError("the flag was never low, so it never rose")
    return float(time[low[-1] + 1])


def settle_time(time, theta, reference, tolerance=PHASE_WINDOW, cycles=SETTLE_CYCLES):
    """When the phase error last entered, for good, tolerance (s) of its final mean.

    The final mean is taken over the last cycles reference cycles, which must
    themselves lie inside the tolerance.
    """
    time, theta = _trace(time, theta, "theta")
    if not reference > 0 or not tolerance > 0:
        raise ValueError("reference and tolerance must be positive")
    period = 1 / reference
    last = time >= time[-1] - cycles * period
    if time[-1] - time[0] < cycles * period or np.count_nonzero(last) < 2:
        raise ValueError(f"the run is shorter than {cycles} reference cycles")
    offset = theta * period
    mean = float(np.mean(offset[last]))
    outside = np.abs(offset - mean) > tolerance
    if np.any(outside[last]):
        raise ValueError("the phase error is still moving over the last cycles")
    if not np.any(outside):
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def lock_time(result, reference):
    """Lock time: the later of the lock flag and the phase criterion."""
    return max(flag_time(result["time"], result["lock"]),
               settle_time(result["time"], result["theta"], reference))


def static_offset(result, reference, cycles=SETTLE_CYCLES):
    """Mean phase error (s, reference ahead positive) over the last cycles."""
    time, theta = _trace(result["time"], result["theta"], "theta")
    period = 1 / reference
    if time[-1] - time[0] < cycles * period:
        raise ValueError(f"the run is shorter than {cycles} reference cycles")
    return float(np.mean(theta[time >= time[-1] - cycles * period]) * period)


# ------------------------------------------------------------------------------
# Demonstration runs
# ------------------------------------------------------------------------------

TARGET = 4.0e9
COLD   = (121.875e6, 125e6, 128.125e6)


def cases(fit):
    """Step at band 7, cold starts at three references, and two start phases."""
    nominal = TARGET / RATIO
    step = {"reference": nominal, "mode": "step", "theta0": 300e-12 * nominal, "stop": 4e-6,
            "band": 7, "vctrl0": control_voltage(fit, 7, TARGET), "en_at": 20e-9}
    runs = {"step": step}
    for reference in COLD:
        runs[f"cold_{reference / 1e3:.0f}k"] = {"reference": reference, "mode": "cold",
                                               "theta0": 0.0, "stop": 20e-6}
    for sign, name in ((1, "plus"), (-1, "minus")):
        runs[f"cold_theta_{name}"] = {"reference": nominal, "mode": "cold",
                                      "theta0": 0.9 * sign, "stop": 20e-6}
    return runs


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(arguments):
    if arguments == ["build"]:
        print(build_oscillator())
        print(build_logic())
        return
    if len(arguments) < 2:
        sys.exit("usage: loopmodel.py build | loopmodel.py FIT FOLDER [CASE ...]")
    fit = load_fit(arguments[0])
    folder = Path(arguments[1])
    runs = cases(fit)
    chosen = arguments[2:] or list(runs)
    unknown = [name for name in chosen if name not in runs]
    if unknown:
        sys.exit(f"loopmodel: no case {', '.join(unknown)}; the cases are {', '.join(runs)}")

    # builds first, so that each run's CPU time is its own
    build_oscillator()
    if any(runs[name]["mode"] == "cold" for name in chosen):
        build_logic()

    for name in chosen:
        case = runs[name]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = run(fit, case, folder / name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        report(f"{name}_cpu_s", (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))
        np.savez(folder / name / "result.npz", **result)
        reference = case["reference"]
        report(f"{name}_band", result["band"][-1])
        report(f"{name}_vctrl_final_v", result["vctrl"][-1])
        report(f"{name}_static_offset_ps", static_offset(result, reference) * 1e12)
        report(f"{name}_settle_us", settle_time(result["time"], result["theta"], reference) * 1e6)
        if case["mode"] == "cold":
            report(f"{name}_lock_flag_us", flag_time(result["time"], result["lock"]) * 1e6)
            report(f"{name}_lock_us", lock_time(result, reference) * 1e6)
            report(f"{name}_lol_final", result["lol"][-1])


if __name__ == "__main__":
    main(sys.argv[1:])
