# ==============================================================================
# flow.py        stock OpenROAD flow of the control logic
# ==============================================================================
# Run from the project's root as `python3 flow/flow.py`. It works in
# $SIGNOFF_DIR when that is set, else in build/flow.

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW      = ROOT / "flow"
CONFIG    = FLOW / "config.mk"
SDC       = FLOW / "ducq4_ctrl.sdc"
TIMING    = FLOW / "timing.tcl"
DESIGN    = "ducq4_ctrl"
PLATFORM  = "sky130hd"
LIBRARIES = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# corner, its Liberty
CORNERS = (
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
)

DESIGN_RULES = {
    "max slew":        "max_slew_violations",
    "max capacitance": "max_capacitance_violations",
    "max fanout":      "max_fanout_violations",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def section(text, name):
    """Return the lines between '== name' and the next '== ' marker."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"== {name}"]
    if len(starts) != 1:
        raise FlowError(f"section '{name}' found {len(starts)} times, once expected")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("== "):
            return "\n".join(body)
        body.append(line)
    raise FlowError(f"section '{name}' is not closed")


def figure(text, name, count=False):
    """Return the value printed as 'name = value', exactly once."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"'{name} = ...' printed {len(values)} times, once expected")
    value = values[0].strip()
    if count:
        if not re.fullmatch(r"\d+", value):
            raise FlowError(f"'{name} = {value}' is not a count")
        return int(value)
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"'{name} = {value}' is not a number") from None
    if not math.isfinite(number):
        raise FlowError(f"'{name} = {value}' is not finite")
    return number


def group_slacks(report):
    """Slack of the worst path in each path group of a report_checks report."""
    slacks = {}
    blocks = re.split(r"^Startpoint: ", report, flags=re.MULTILINE)[1:]
    if not blocks:
        raise FlowError("the timing report holds no path")
    for block in blocks:
        groups = re.findall(r"^Path Group: (\S+(?: \S+)*)\s*$", block, re.MULTILINE)
        found = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(groups) != 1 or len(found) != 1:
            raise FlowError("a path in the timing report has no single group and slack")
        value, verdict = float(found[0][0]), found[0][1]
        if (verdict == "VIOLATED") != (value < 0):
            raise FlowError(f"slack {value} is marked {verdict}")
        group = groups[0]
        slacks[group] = min(value, slacks.get(group, value))
    return slacks


def worst_slack(report):
    """Worst slack over every path group."""
    return min(group_slacks(report).values())


def design_rule_violations(report):
    """Violating pins of report_check_types -violators, by rule."""
    counts = {label: 0 for label in DESIGN_RULES.values()}
    rule = None
    for line in report.splitlines():
        text = line.strip()
        if text in DESIGN_RULES:
            rule = DESIGN_RULES[text]
        elif text.endswith("(VIOLATED)"):
            if rule is None:
                raise FlowError(f"design-rule violation outside a rule: '{text}'")
            counts[rule] += 1
        elif text and not text.startswith(("Pin ", "---", "[WARNING ", "[INFO ")):
            raise FlowError(f"unexpected line in the design-rule report: '{text}'")
    return counts


def antenna_violations(log):
    """Pin violations that check_antennas found, with its net count beside them."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas did not report its net and pin counts once")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"check_antennas found {nets} nets but {pins} pins")
    return pins


def route_violations(drc_report, metrics):
    """Violations left by detailed routing, read from its report and its metric."""
    listed = 0
    for line in drc_report.splitlines():
        text = line.strip()
        if text.startswith("violation type:"):
            listed += 1
        elif text and not text.startswith(("srcs:", "bbox =")):
            raise FlowError(f"unexpected line in the routing report: '{text}'")
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the routing metrics have no {key}")
    counted = metrics[key]
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise FlowError(f"{key} is {counted!r}, not a count")
    if listed != counted:
        raise FlowError(f"the routing report lists {listed} violations, its metric {counted}")
    return counted


def final_metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the final metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log, environment):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return (folder / log).read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} cannot be read: {error}") from None


def environment():
    names = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if names:
        raise FlowError(f"{' and '.join(names)} not set")
    # A parent make's job flags would run the stock flow's steps side by side,
    # which its Makefile does not support, so they are dropped.
    settings = {name: value for name, value in os.environ.items()
                if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    settings["TMPDIR"] = "/tmp"
    settings["DUCQ4_SDC"] = str(SDC)
    return settings


def run_flow(folder, settings):
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    command = ["make", "-f", f"{settings['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "finish"]
    run(command, folder, "flow.log", settings)


def run_timing(folder, settings, results, corner, liberty):
    settings = dict(settings)
    settings["TIMING_LIBERTY"] = f"{settings['PDK_ROOT']}/{LIBRARIES}/{liberty}"
    settings["TIMING_ODB"]     = str(results / "6_final.odb")
    settings["TIMING_SPEF"]    = str(results / "6_final.spef")
    for name in ("TIMING_LIBERTY", "TIMING_ODB", "TIMING_SPEF"):
        if not Path(settings[name]).is_file():
            raise FlowError(f"{settings[name]} is missing")
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING)]
    return run(command, folder, f"timing_{corner}.log", settings)


def measure(folder, settings):
    tail = Path(PLATFORM) / DESIGN / "base"
    results, reports, logs = (folder / kind / tail for kind in ("results", "reports", "logs"))

    figures = {}
    rules = {label: 0 for label in DESIGN_RULES.values()}
    antennas = 0
    for corner, liberty in CORNERS:
        log = run_timing(folder, settings, results, corner, liberty)
        if "== end" not in log.splitlines():
            raise FlowError(f"the {corner} timing stopped before its end")
        figures[f"setup_slack_{corner}_ns"] = worst_slack(section(log, "setup"))
        figures[f"hold_slack_{corner}_ns"]  = worst_slack(section(log, "hold"))

        # The parsed worst must be the timer's own worst.
        for check in ("setup", "hold"):
            timer = figure(section(log, "worst"), f"worst_{check}_ns")
            if abs(timer - figures[f"{check}_slack_{corner}_ns"]) > 0.0005:
                raise FlowError(f"{corner} {check}: report gives "
                                f"{figures[f'{check}_slack_{corner}_ns']}, timer {timer}")

        counts = design_rule_violations(section(log, "design rules"))
        for label in ("max_slew_violations", "max_capacitance_violations"):
            if counts[label] != figure(section(log, "counts"), label, count=True):
                raise FlowError(f"{corner}: {label} differs between report and count")
        for label, value in counts.items():
            rules[label] += value
        antennas = max(antennas, antenna_violations(section(log, "antennas")))

    routing = route_violations(read(reports / "5_route_drc.rpt"), read_json(logs / "5_2_route.json"))
    final = read_json(logs / "6_report.json")

    parts = {
        "route_violations":   routing,
        "antenna_violations": antennas,
        "drc_violations":     sum(rules.values()),
    }
    area = {
        "core_area_um2":   final_metric(final, "finish__design__core__area"),
        "design_area_um2": final_metric(final, "finish__design__instance__area"),
        "cells":           int(final_metric(final, "finish__design__instance__count")
                               - final_metric(final, "finish__design__instance__count__class:tap_cell")),
        "utilisation_pct": 100 * final_metric(final, "finish__design__instance__utilization"),
    }
    return parts, rules, figures, area


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    try:
        settings = environment()
        run_flow(folder, settings)
        parts, rules, figures, area = measure(folder, settings)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in {**parts, **rules}.items():
        print(f"{name} = {value}")
    print(f"violations = {sum(parts.values())}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"core_area_um2 = {area['core_area_um2']:.1f}")
    print(f"design_area_um2 = {area['design_area_um2']:.1f}")
    print(f"cells = {area['cells']}")
    print(f"utilisation_pct = {area['utilisation_pct']:.1f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
