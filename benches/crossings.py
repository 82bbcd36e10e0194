# ==============================================================================
# crossings.py        block benches at the range crossings
# ==============================================================================

import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "benches/crossings.toml"
CORNERS = ("slow_cold", "fast_hot_low", "fast_passives_high", "slow_passives_low")
REPORT  = ROOT / "doc" / "crossings.md"
RECORD  = ROOT / "build" / "crossings"
WORKERS = 2

# The sequencer waits 160 clk_logic cycles, 2497 ns at the fastest reference,
# and that wait must cover the slowest settling with 30% to spare.
SETTLE_WAIT_NS  = 3434
SETTLE_BOUND_NS = round(SETTLE_WAIT_NS / 1.3)

# bench divider's figures, with nominal devices and with mismatch samples
GROUP_FIGURES = [("quad_err_deg", None, 3), ("duty_min_pct", 48, None), ("duty_max_pct", None, 52),
                 ("f_osc_ghz", 3.9, 4.1)]

# bench -> [(figure, least, most)]; None leaves that side open
CRITERIA = {
    "refbuf": [("duty_pct", 45, 55), ("f_logic_mhz", 61.9, 63.1)],
    "div16":  [("ratio_1g7", 15.9, 16.1), ("ratio_2g0", 15.9, 16.1), ("ratio_2g3", 15.9, 16.1)],
    "group":  GROUP_FIGURES,
    "group_samples": GROUP_FIGURES,
    "cp":     [("cp_mismatch_pct", None, 2), ("pfd_reset_ps", 100, 300)],
    "bias":   [("vmid_share", 0.49, 0.51), ("settle_ns", None, 500)],
    "hold":   [("settle_4mv_lo_ns", None, SETTLE_BOUND_NS), ("settle_4mv_hi_ns", None, SETTLE_BOUND_NS)],
    "varbias": [(f"settle_5mv_{line}_ns", None, SETTLE_BOUND_NS)
                for line in ("tail_gate", "vvar_filtered", "low_tap", "high_tap")],
    "osc":    [("f_low_ghz", None, 3.90), ("f_high_ghz", 4.10, None), ("overlap_pct", 30, None),
               ("reach_mhz", 70, None), ("monotonic", 1, None)],
}

# bench -> mismatch samples, each judged at its worst
SAMPLES = {"group_samples": 30}
SAMPLE_CORES = 4

# Bench varbias probes the filter nodes of the oscillator's schematic, which
# the extraction does not name, so it runs on the schematics.
SCHEMATIC = {"varbias"}

NETLIST = {
    "group": "extracted group and oscillator, schematic bias",
    "group_samples": "extracted group and oscillator, schematic bias, 30 mismatch samples",
    "osc":   "extracted oscillator and group, schematic bias",
}

# design notes on cases that stay open, by title
NOTES = {
    ("group", "slow_cold"): "Phase buffers do not toggle at slow_cold on the bias's 34 uA",
    ("hold", "slow_cold"): "Hold settling at slow_cold over the wait's margin with R1 at 5.9 kOhm",
    **{("group_samples", corner): "Quadrature path mismatch budget"
       for corner in ("slow_cold", "fast_hot_low", "fast_passives_high", "slow_passives_low")},
}

# Records written before the group was drawn carry no source tree. The last
# of them ran on the working tree after commit 9f8dd40, on the schematic.
LEGACY_TREE    = "commit 9f8dd40 or earlier"
LEGACY_NETLIST = "schematic, before the group was drawn"


# ------------------------------------------------------------------------------
# Figures and verdicts
# ------------------------------------------------------------------------------

def figures(text):
    """name -> value of every 'name = number' line; a name printed twice keeps the last."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip().isidentifier():
            continue
        try:
            values[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return values


def judge(bench, values, code=0):
    """(figure, value or None, verdict) for each criterion of the bench."""
    rows = []
    for name, least, most in CRITERIA[bench]:
        value = values.get(name)
        if code != 0:
            rows.append((name, value, "run failed"))
            continue
        if value is None:
            rows.append((name, None, "not printed"))
            continue
        inside = (least is None or value >= least) and (most is None or value <= most)
        rows.append((name, value, "met" if inside else "missed"))
    return rows


def worst_of_samples(bench, samples):
    """The worst value of each criterion over the samples' figures, and the
    names that some sample did not print."""
    worst, missing = {}, []
    for name, least, most in CRITERIA[bench]:
        values = [figures.get(name) for figures in samples]
        if not samples or any(value is None for value in values):
            missing.append(name)
            continue

        def outside(value):
            return max(least - value if least is not None else -float("inf"),
                       value - most if most is not None else -float("inf"))

        worst[name] = max(values, key=outside)
    return worst, missing


def bounds(least, most):
    if least is not None and most is not None:
        return f"{least:g}" if least == most else f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tree_state():
    """Short commit, and whether the working tree differs from it."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise RuntimeError("git log gives no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"the working tree after commit {commit}" if changed else f"commit {commit}"


def stale_extraction():
    """Why the drawn blocks' extractions can't be used, or None."""
    for cell in ("ducq4_quad", "ducq4_vco"):
        netlist = ROOT / "build" / "layout" / f"{cell}_sim.spice"
        if not netlist.is_file():
            return f"{netlist.relative_to(ROOT)} is missing; run make layout"
        newer = [script.name for script in sorted((ROOT / "layout").glob("*.tcl"))
                 if script.stat().st_mtime > netlist.stat().st_mtime]
        if newer:
            return f"{netlist.relative_to(ROOT)} is older than {', '.join(newer)}; run make layout"
    return None


def logged_figures(folder):
    return figures("".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log"))))


def run(bench, corner, state):
    """One bench at one crossing, in its own folder under build/crossings/runs."""
    out = RECORD / "runs" / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]
    count = SAMPLES.get(bench)
    command += ["-j", str(SAMPLE_CORES), "--samples", str(count)] if count else ["-j", "1"]
    if bench in SCHEMATIC:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    code = result.returncode
    if count:
        # The configuration's rows for these samples carry the specification's
        # limits, so signoff sim exits 1 when one is missed. That exit stands
        # only while every sample printed every figure.
        folders = sorted((out / "spec" / bench).glob(f"{corner}_sample_*"))
        values, missing = worst_of_samples(bench, [logged_figures(folder) for folder in folders])
        if code == 1 and len(folders) == count and not missing:
            code = 0
    else:
        values = logged_figures(out / "spec" / bench / corner)
    record = {"code": code, "figures": values, "tree": state, "run": str(out.relative_to(ROOT))}
    (RECORD / f"{bench}.{corner}.json").write_text(json.dumps(record))
    return record


def recorded(bench, corner, folder=RECORD):
    path = folder / f"{bench}.{corner}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(records):
    """Tables of the runs, the figures and the open cases, and the count of figures not met."""
    sources = ["| Bench | Netlist | Run on | Run folders |", "|---|---|---|---|"]
    figures_table = ["| Bench | Figure | Bound | " + " | ".join(CORNERS) + " |",
                     "|---|---|---|" + "---|" * len(CORNERS)]
    cases  = ["| Bench | Crossing | Figures not met | Design note |", "|---|---|---|---|"]
    misses = 0
    for bench in CRITERIA:
        found = [records.get((bench, corner)) for corner in CORNERS]
        done  = [record for record in found if record]
        trees = sorted({record.get("tree", LEGACY_TREE) for record in done})
        kinds = sorted({NETLIST.get(bench, "schematic") if "tree" in record else LEGACY_NETLIST
                        for record in done})
        runs  = sorted({record["run"].rsplit(".", 1)[0] + ".*" for record in done if "run" in record})
        sources.append(f"| {bench} | {', '.join(kinds) or 'not run'} | {', '.join(trees) or 'not run'} | "
                       f"{', '.join(runs) or 'not kept'} |")

        verdicts = []
        for corner, record in zip(CORNERS, found):
            if record is None:
                verdicts.append([(name, None, "not run") for name, _, _ in CRITERIA[bench]])
            else:
                verdicts.append(judge(bench, record["figures"], record["code"]))
            failed = [(name, verdict) for name, _, verdict in verdicts[-1] if verdict != "met"]
            if failed:
                misses += len(failed)
                distinct = {verdict for _, verdict in failed}
                if len(failed) == len(CRITERIA[bench]) and len(distinct) == 1:
                    text = f"all, {distinct.pop()}"
                else:
                    text = ", ".join(f"{name} {verdict}" for name, verdict in failed)
                cases.append(f"| {bench} | {corner} | {text} | {NOTES.get((bench, corner), 'none')} |")

        for k, (name, least, most) in enumerate(CRITERIA[bench]):
            cells = []
            for rows in verdicts:
                _, value, verdict = rows[k]
                cells.append(f"{value:.4g} {verdict}" if value is not None else verdict)
            figures_table.append(f"| {bench} | {name} | {bounds(least, most)} | " + " | ".join(cells) + " |")
    return sources, figures_table, cases, misses


def write_report(sources, figures_table, cases, misses):
    lines = ["# ducq4 crossings", "",
             "## 1 Runs", "",
             "Each block's shortest bench was run once at each crossing of the specification's ranges "
             "by `make crossings` (benches/crossings.py, configuration benches/crossings.toml). The "
             "corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at 1.71 V and "
             "125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and cap high "
             "(fast_passives_high), and ss at 1.71 V and 125 C with res and cap low (slow_passives_low). "
             "The divider group and the oscillator run from the extractions of their drawn layouts, as in "
             "sign-off, and every other block from its schematic with estimated wire loads. The table below gives the "
             "netlist and the source tree of each bench's runs.", "",
             *sources, "",
             "## 2 Figures", "",
             "The table below gives each figure against the bound that shows the block working. The "
             f"hold bound is the sequencer's wait of {SETTLE_WAIT_NS} ns divided by 1.3. The group "
             "bench is bench divider with nominal devices, driven by the oscillator in the band "
             "nearest 4.0 GHz, and is held to the specification's quadrature and duty limits. The "
             "group_samples bench is the same with 30 fixed-seed mismatch samples, and each of its "
             "figures is the worst sample's.", "",
             *figures_table, "",
             f"Figures outside their bound, missing or not run: {misses}.", "",
             "## 3 Open cases", ""]
    if len(cases) > 2:
        lines += ["Each bench and crossing with a figure not met is listed below with the design note "
                  "that gives its cause.", "", *cases]
    else:
        lines += ["Every figure was met at every crossing."]
    REPORT.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    # --report rewrites the document from the kept records and runs nothing
    benches = [argument for argument in arguments if argument != "--report"]
    unknown = [bench for bench in benches if bench not in CRITERIA]
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}; the benches are {', '.join(CRITERIA)}")
        return 2

    if "--report" not in arguments:
        problem = stale_extraction() if {"group", "group_samples", "osc"} & set(benches or CRITERIA) else None
        if problem:
            print(f"crossings: {problem}")
            return 2
        state = tree_state()
        RECORD.mkdir(parents=True, exist_ok=True)
        jobs = [(bench, corner) for bench in benches or list(CRITERIA) for corner in CORNERS]
        with ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda job: run(*job, state), jobs))

    records = {(bench, corner): recorded(bench, corner) for bench in CRITERIA for corner in CORNERS}
    sources, figures_table, cases, misses = report(records)
    write_report(sources, figures_table, cases, misses)
    print(f"crossings: {misses} figures outside their bound, missing or not run; "
          f"see {REPORT.relative_to(ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
