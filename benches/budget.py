# ==============================================================================
# budget.py        one-sigma mismatch sensitivities of the drawn group
# ==============================================================================

import hashlib
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import spice

ROOT    = Path(__file__).resolve().parent.parent
PHASES  = ("clk_i", "clk_q", "clk_ib", "clk_qb")
LATCHES = (("ip", "in"), ("qp", "qn"))
GROUP   = "ducq4_quad"
PORTS   = ("vdd", "vss", "lp", "ln", "vbn_div", "vbn_buf", "clk_i", "clk_q", "clk_ib", "clk_qb",
           "fbclk", "dummyclk")
NAMED   = PORTS + ("ip", "in", "qp", "qn")
PERIOD  = 500e-12
CYCLES  = 4
WORKERS = 4

# stimulus as in bench quad, with the bias of the core
CLOCK     = 4e9
AMPLITUDE = 0.3
SOURCE    = 100

# The threshold's sigma is the kit's own mismatch term of delvto, as the
# library of the sign-off samples writes it. That library draws no other
# mismatch, so the current factor is moved by the toxe slope of the kit's
# reference models, through the mobility, and summed apart.
KIT       = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech"
KIT_FETS  = KIT / "combined/continuous/models_fet.spice"
KIT_SLOPE = KIT / "combined/continuous/models_global.spice"
KIT_OXIDE = KIT / "ngspice/parameters/invariant.spice"


@dataclass(frozen=True)
class Device:
    name:  str
    kind:  str
    drain: str
    gate:  str
    source: str
    bulk:  str
    width: float
    length: float
    mult:  int
    flavour: str = ""

    @property
    def model(self):
        return f"{self.kind}_01v8{self.flavour}"


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _parameters(fields):
    values = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if equals:
            values[key.lower()] = value
    return values


def _device(name, fields):
    model = fields[4]
    kind = "nfet" if "nfet_01v8" in model else "pfet" if "pfet_01v8" in model else None
    if kind is None or "hvt" in model:
        return None
    flavour = "_lvt" if model.endswith("_lvt") else ""
    values = _parameters(fields[5:])
    try:
        width  = float(values["w"])
        length = float(values["l"])
        mult   = int(float(values.get("mult", values.get("m", "1"))))
    except (KeyError, ValueError):
        raise ValueError(f"{name}: unreadable size in {' '.join(fields)}") from None
    return Device(name, kind, *fields[:4], width * mult, length, mult, flavour)


def subcircuits(text):
    """name -> (ports, element lines) of every .subckt in a netlist."""
    found, current = {}, None
    for line in _joined(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def extracted_devices(text):
    """Transistors of the group's extraction, by instance name."""
    cells = subcircuits(text)
    if GROUP not in cells:
        raise ValueError(f"no .subckt {GROUP} in the extracted netlist")
    devices = []
    for line in cells[GROUP][1]:
        fields = line.split()
        if fields[0][0] in "xX" and len(fields) > 5:
            device = _device(fields[0], fields[1:])
            if device is not None:
                devices.append(device)
    if not devices:
        raise ValueError("the extracted group holds no transistors")
    return devices


def stage_labels(text):
    """Device name -> the bare label of the comment block above it, in one cell file."""
    labels, label, in_block = {}, "", False
    for line in text.splitlines():
        if line.startswith("*") and not line.startswith("* ="):
            if not in_block:
                label = line[1:].strip().split(",")[0]
            in_block = True
            continue
        in_block = False
        fields = line.split()
        if fields and fields[0][0] in "xX":
            labels[fields[0]] = label
    return labels


def schematic_devices(cells_folder=ROOT / "cells"):
    """Transistors of the group's schematic, flattened, with each one's stage."""
    group = subcircuits((cells_folder / f"{GROUP}.spice").read_text())[GROUP]
    devices, stages = [], {}
    for line in group[1]:
        fields = line.split()
        instance, nodes, cell = fields[0], fields[1:-1], fields[-1]
        text = (cells_folder / f"{cell}.spice").read_text()
        ports, lines = subcircuits(text)[cell]
        labels = stage_labels(text)
        wiring = dict(zip(ports, nodes))
        for element in lines:
            parts = element.split()
            if parts[0][0] not in "xX":
                continue
            terminals = [wiring.get(net, f"{instance}.{net}") for net in parts[1:5]]
            device = _device(f"{instance}.{parts[0]}", terminals + parts[5:])
            if device is not None:
                devices.append(device)
                stages[device.name] = (instance, cell, labels.get(parts[0], ""))
    return devices, stages


# ------------------------------------------------------------------------------
# Matching the extraction to the schematic
# ------------------------------------------------------------------------------

def _digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def _refine(devices, named, rounds=12):
    """Colour refinement of the transistor graph: each device's colour after
    the given rounds, from its kind, size and the colours of its nets."""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    net_colour = {net: net if net in named else "" for net in nets}
    colour = {}
    for _ in range(rounds):
        for device in devices:
            channel = tuple(sorted((net_colour[device.drain], net_colour[device.source])))
            colour[device.name] = _digest(device.model, round(device.width, 3), device.length,
                                          net_colour[device.gate], net_colour[device.bulk], channel)
        attached = defaultdict(list)
        for device in devices:
            for role, net in (("c", device.drain), ("g", device.gate), ("c", device.source),
                              ("b", device.bulk)):
                attached[net].append((role, colour[device.name]))
        net_colour = {net: net if net in named else _digest(net_colour[net], sorted(attached[net]))
                      for net in nets}
    return colour


def match(extracted, schematic, named=NAMED):
    """Extracted instance -> schematic device name. Devices that the graph
    cannot tell apart are interchangeable, and are paired in name order."""
    drawn, drawn_groups = _refine(extracted, named), defaultdict(list)
    plan, plan_groups = _refine(schematic, named), defaultdict(list)
    for device in extracted:
        drawn_groups[drawn[device.name]].append(device.name)
    for device in schematic:
        plan_groups[plan[device.name]].append(device.name)
    pairs = {}
    for colour, names in drawn_groups.items():
        partners = plan_groups.get(colour, [])
        if len(partners) != len(names):
            raise ValueError(f"extracted {sorted(names)} have {len(partners)} schematic partners")
        pairs.update(zip(sorted(names), sorted(partners)))
    unmatched = set(device.name for device in schematic) - set(pairs.values())
    if unmatched:
        raise ValueError(f"schematic devices with no extracted partner: {sorted(unmatched)}")
    return pairs


# ------------------------------------------------------------------------------
# Mismatch and edges
# ------------------------------------------------------------------------------

def _kit_expression(text, model, name):
    block = re.search(rf"\.subckt\s+sky130_fd_pr__{model}\s.*?(?=\n\.model|\n\.ends)", text, re.S)
    if not block:
        raise ValueError(f"no {model} subcircuit in the kit's models")
    found = re.search(rf"\+\s*{name}\s*=\s*\{{([^}}]*)\}}", block.group(0))
    if not found:
        raise ValueError(f"no {name} in the kit's {model}")
    return found.group(1)


def kit_mismatch(fets=KIT_FETS, slopes=KIT_SLOPE, oxide=KIT_OXIDE, models=("nfet_01v8", "pfet_01v8")):
    """model -> (threshold sigma as a function of (l, w, mult) in V, current
    factor slope in um). The threshold sigma evaluates the kit's delvto with
    every corner shift at zero and one sigma of its mismatch term."""
    fets, slopes, oxide = (Path(path).read_text() for path in (fets, slopes, oxide))
    values = {name: float(value) for name, value in
              re.findall(r"(sw_mm_\w+)\s*=\s*([-+.\deE]+)", slopes)}
    table = {}
    for model in models:
        delvto = _kit_expression(fets, model, "delvto")
        if "swx_vth" in delvto:
            delvto = delvto.replace("swx_vth", f"({_kit_expression(fets, model, 'swx_vth')})")
        names = set(re.findall(r"[A-Za-z_]\w*", delvto)) - {"l", "w", "mult", "sqrt", "AGAUSS"}
        unknown = [name for name in names if name.startswith("sw_mm_") and name not in values]
        if unknown:
            raise ValueError(f"kit mismatch term {unknown[0]} has no value")
        fixed = {name: values.get(name, 0.0) if name.startswith("sw_") else 1.0 for name in names}
        if not any(name.startswith("sw_mm_") for name in names):
            raise ValueError(f"the kit's {model} delvto has no mismatch term")
        code = compile(delvto, f"{model} delvto", "eval")

        def threshold(length, width, mult, code=code, fixed=fixed):
            scope = dict(fixed, l=length, w=width, mult=mult, sqrt=math.sqrt,
                         AGAUSS=lambda mean, sigma, count: sigma)
            return eval(code, {"__builtins__": {}}, scope)

        found = re.search(rf"sky130_fd_pr__{model}__toxe_slope\s*=\s*(\S+)", oxide)
        if not found:
            raise ValueError(f"no {model} toxe slope in the kit's reference models")
        table[model] = (threshold, float(found.group(1)))
    return table


def sigmas(device, mismatch):
    """One sigma of threshold (V) and of current factor (fraction). The
    kit's geometry terms take the width of one finger."""
    threshold, oxide = mismatch[device.model]
    finger = device.width / device.mult
    return (threshold(device.length, finger, device.mult),
            oxide / math.sqrt(device.width * device.length))


def edges(time, waves, supply, cycles=CYCLES):
    """Mean rising and falling time of each output within the period, over
    the last cycles periods, taken modulo the period from the first phase."""
    start = measure.crossings(time, waves[PHASES[0]], supply / 2, "rise")
    if start.size < cycles + 1:
        raise ValueError(f"{PHASES[0]} has {start.size} rising edges, needs {cycles + 1}")
    origin = start[-cycles - 1]
    figures = {}
    for name, wave in waves.items():
        level = 0.0 if name.startswith("latch_") else supply / 2
        for edge in ("rise", "fall"):
            times = measure.crossings(time, wave, level, edge)
            times = times[times >= origin]
            if times.size < cycles:
                raise ValueError(f"{name} has {times.size} {edge} edges after {origin:.4e} s")
            phase = np.unwrap(2 * np.pi * (times[:cycles] - origin) / PERIOD)
            figures[f"{name}.{edge}"] = float(np.mean(phase)) * PERIOD / (2 * np.pi)
    return figures


def figures_of(edge_times):
    """Spacings of adjacent rising edges and duty cycles, in s and fractions."""
    rises = [edge_times[f"{name}.rise"] for name in PHASES]
    spacing = {}
    for k, name in enumerate(PHASES):
        following = PHASES[(k + 1) % len(PHASES)]
        spacing[f"{name}>{following}"] = (rises[(k + 1) % len(PHASES)] - rises[k]) % PERIOD
    duty = {name: ((edge_times[f"{name}.fall"] - edge_times[f"{name}.rise"]) % PERIOD) / PERIOD
            for name in PHASES}
    return spacing, duty


def root_sum_square(shifts):
    values = np.asarray(list(shifts), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite shifts to sum")
    return float(np.sqrt(np.sum(values ** 2)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _instance(device):
    return f"@m.xquad.{device.name.lower()}.msky130_fd_pr__{device.model}"


def _deck(corner):
    return "\n".join([
        f"vdd     vdd      0         {corner.vdd}",
        "xbias   vdd      0         vbp  vbn_div  vbn_buf  vvar  vmid  icp  ducq4_bias",
        "xicp    icp      icp       0    0  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2",
        f"vinp    sp       0         sin(0 {AMPLITUDE} {CLOCK} 0 0 0)",
        f"vinn    sn       0         sin(0 {AMPLITUDE} {CLOCK} 0 0 180)",
        f"rsp     sp       lp        {SOURCE}",
        f"rsn     sn       ln        {SOURCE}",
        "xquad   vdd      0         lp  ln  vbn_div  vbn_buf  clk_i  clk_q  clk_ib  clk_qb",
        "+       fbclk    dummyclk  ducq4_quad",
        "cli     clk_i    0         100f",
        "clq     clk_q    0         100f",
        "clib    clk_ib   0         100f",
        "clqb    clk_qb   0         100f",
        "clfb    fbclk    0         8f",
        "cldm    dummyclk 0         8f",
        ".ic v(xquad.ip)=1.7 v(xquad.in)=1.3"])


PROBES = " ".join([f"v({name})" for name in PHASES] +
                  [f"v(xquad.{p},xquad.{n})" for p, n in LATCHES])
COLUMNS = list(PHASES) + ["latch_i", "latch_q"]

# The slicers and clock bias settle within 12 ns at slow, as in bench quad.
TRAN = "tran 4.5p 16n 12n 4.5p"


def _perturbed(corner, label, trials):
    """One ngspice run that applies each (name, instance, parameter, change)
    in turn to the instance's own value, and writes each run's outputs to
    name.txt."""
    # An instance's parameters read as nan until the circuit has been set up
    # by a first analysis.
    lines = [".control", "set num_threads=1", "op", "destroy all"]
    for name, instance, parameter, change in trials:
        if instance:
            lines.append(f"let base = {instance}[{parameter}]")
            lines.append(f"alter {instance}[{parameter}] = base {change}")
        lines += [TRAN, f"wrdata {name}.txt {PROBES}"]
        if instance:
            lines.append(f"alter {instance}[{parameter}] = base")
        lines.append("destroy all")
    lines.append(".endc")
    folder = spice.ngspice(corner, label, _deck(corner) + "\n" + "\n".join(lines))
    return {name: str(folder / f"{name}.txt") for name, *_ in trials}


def supply_loads(text):
    """Resistors of the group's extraction with a terminal on vdd, by
    instance name, with the net at their other end."""
    loads = {}
    for line in subcircuits(text)[GROUP][1]:
        fields = line.split()
        if fields[0][0] in "xX" and len(fields) > 4 and "res_high_po" in fields[4]:
            ends = fields[1:3]
            if "vdd" in ends and ends != ["vdd", "vdd"]:
                loads[fields[0]] = ends[1] if ends[0] == "vdd" else ends[0]
    return loads


def _power(corner, devices, loads):
    """Mean current from vdd into every device of the group with a terminal
    on it, and the whole supply current, the bias's included. A load
    resistor's current is counted with the transistor whose drain it feeds."""
    on_supply = [device for device in devices if "vdd" in (device.drain, device.source)]
    probes = {"supply": "i(vdd)"}
    probes.update({device.name: _instance(device) + "[id]" for device in on_supply})
    # A resistor that feeds no transistor, such as the divider's clock bias
    # string, is summed with the group but in no stage.
    fed = {}
    for name, net in loads.items():
        drains = [device.name for device in devices if net in (device.drain, device.source)]
        fed[name] = drains[0] if drains else name
        probes[name] = f"@r.xquad.{name.lower()}.x0.rbody[i]"
    lines = [".control", "set num_threads=1", "save " + " ".join(probes.values()), TRAN,
             "wrdata power.txt " + " ".join(probes.values()), ".endc"]
    folder = spice.ngspice(corner, "power", _deck(corner) + "\n" + "\n".join(lines))
    waves = measure.read_columns(folder / "power.txt", list(probes))
    # The model reports id in its own source-drain orientation, so only the
    # size of the mean is kept.
    currents = {device.name: abs(float(np.mean(waves[device.name]))) for device in on_supply}
    for name, device in fed.items():
        currents[device] = currents.get(device, 0.0) + abs(float(np.mean(waves[name])))
    return currents, -float(np.mean(waves["supply"]))


def _edges_of(path, supply):
    waves = measure.read_columns(path, COLUMNS)
    time = waves.pop("time")
    return edges(time, waves, supply)


def main():
    corner = spice.Corner("budget")
    netlist = corner.netlist.read_text()
    extracted = extracted_devices(netlist)
    schematic, stages = schematic_devices()
    pairs = match(extracted, schematic)
    mismatch = kit_mismatch(models=sorted({device.model for device in extracted}))

    trials = []
    for device in extracted:
        threshold, factor = sigmas(device, mismatch)
        instance = _instance(device)
        trials.append((f"{device.name}_vth", instance, "delvto", f"+ {threshold:.6g}"))
        trials.append((f"{device.name}_beta", instance, "mulu0", f"* {1 + factor:.6g}"))
    share = [trials[k::WORKERS] for k in range(WORKERS)]
    tasks = {f"worker{k}": (_perturbed, f"worker{k}", part) for k, part in enumerate(share)}
    tasks["nominal"] = (_perturbed, "nominal", [("nominal", None, None, None)])
    tasks["power"] = (_power, extracted, supply_loads(netlist))
    results = spice.side_by_side(corner, tasks, workers=WORKERS + 2)

    base = _edges_of(results["nominal"]["nominal"], corner.vdd)
    base_spacing, base_duty = figures_of(base)
    rows = []
    for k, part in enumerate(share):
        for name, *_ in part:
            shifted = _edges_of(results[f"worker{k}"][name], corner.vdd)
            spacing, duty = figures_of(shifted)
            instance, parameter = name.rsplit("_", 1)
            rows.append((pairs[instance], parameter,
                         {key: shifted[key] - base[key] for key in base},
                         {key: spacing[key] - base_spacing[key] for key in spacing},
                         {key: duty[key] - base_duty[key] for key in duty}))
    currents, supply = results["power"]
    write_table(corner, base, base_spacing, base_duty, rows, stages, pairs, currents, supply)


def _sums(rows, keys, column):
    return {key: root_sum_square(row[column][key] for row in rows) for key in keys}


def write_table(corner, base, base_spacing, base_duty, rows, stages, pairs, currents, supply):
    """Stage-by-stage sums, per-device rows and power, as text and figures.
    Threshold sums are what the sign-off samples draw; the current factor is
    added in a column of its own."""
    by_stage = defaultdict(list)
    for row in rows:
        instance, cell, label = stages[row[0]]
        by_stage[(instance, label)].append(row)
    names = {value: key for key, value in pairs.items()}
    degrees = 360 / PERIOD

    lines = [f"# budget at {corner.name}, extracted group, {len(rows)} runs",
             "nominal spacing (deg): " + ", ".join(f"{key} {degrees * value:.3f}"
                                                   for key, value in base_spacing.items()),
             "nominal duty (%): " + ", ".join(f"{key} {100 * value:.2f}"
                                              for key, value in base_duty.items()),
             "",
             "stage | spacing sigma, threshold (deg) | with current factor (deg) | "
             "rising edge sigma, threshold (ps) | duty sigma, threshold (%) | power (mW)"]
    for (instance, label), members in sorted(by_stage.items()):
        threshold = [row for row in members if row[1] == "vth"]
        spacing = max(_sums(threshold, base_spacing, 3).values())
        both = max(_sums(members, base_spacing, 3).values())
        rise = max(_sums(threshold, [f"{name}.rise" for name in PHASES], 2).values())
        duty = max(_sums(threshold, PHASES, 4).values())
        power = corner.vdd * sum(currents.get(names[device], 0.0)
                                 for device in {row[0] for row in members})
        lines.append(f"{instance} {label} | {degrees * spacing:.3f} | {degrees * both:.3f} | "
                     f"{1e12 * rise:.3f} | {100 * duty:.3f} | {1e3 * power:.3f}")

    threshold = [row for row in rows if row[1] == "vth"]
    spacing_sigma = {key: degrees * value for key, value in _sums(threshold, base_spacing, 3).items()}
    spacing_both = {key: degrees * value for key, value in _sums(rows, base_spacing, 3).items()}
    duty_sigma = {key: 100 * value for key, value in _sums(threshold, PHASES, 4).items()}
    lines += ["", "whole group spacing sigma, threshold (deg): "
              + ", ".join(f"{key} {value:.3f}" for key, value in spacing_sigma.items()),
              "whole group spacing sigma, with current factor (deg): "
              + ", ".join(f"{key} {value:.3f}" for key, value in spacing_both.items()),
              "whole group duty sigma, threshold (%): "
              + ", ".join(f"{key} {value:.3f}" for key, value in duty_sigma.items()),
              f"group power, its devices summed (mW): {1e3 * corner.vdd * sum(currents.values()):.3f}",
              f"supply power with the bias (mW): {1e3 * corner.vdd * supply:.3f}", "",
              "device | parameter | spacing shifts (ps) | duty shifts (%) | edge shifts (ps)"]
    for device, parameter, edge_shifts, spacing, duty in sorted(rows):
        lines.append(f"{device} | {parameter} | "
                     + " ".join(f"{1e12 * value:+.3f}" for value in spacing.values()) + " | "
                     + " ".join(f"{100 * value:+.3f}" for value in duty.values()) + " | "
                     + " ".join(f"{key} {1e12 * value:+.3f}" for key, value in edge_shifts.items()))
    (corner.folder / "budget.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:len(by_stage) + 10]), file=sys.stderr)

    spice.report("spacing_sigma_deg", max(spacing_sigma.values()))
    spice.report("spacing_sigma_both_deg", max(spacing_both.values()))
    spice.report("duty_sigma_pct", max(duty_sigma.values()))
    spice.report("power_mw", 1e3 * corner.vdd * sum(currents.values()))


if __name__ == "__main__":
    main()
