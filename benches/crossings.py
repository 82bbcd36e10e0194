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
WORKERS = 1

# The sequencer waits 160 clk_logic cycles, 2497 ns at the fastest reference.
SETTLE_WAIT_NS = 2497

# bench -> [(figure, least, most)]; None leaves that side open
CRITERIA = {
    "refbuf": [("duty_pct", 45, 55), ("f_logic_mhz", 61.9, 63.1)],
    "div16":  [("ratio_1g7", 15.9, 16.1), ("ratio_2g0", 15.9, 16.1), ("ratio_2g3", 15.9, 16.1)],
    "div2":   [("quad_err_deg", None, 3), ("duty_min_pct", 48, None), ("duty_max_pct", None, 52),
               ("div16_ratio", 15.9, 16.1)],
    "cp":     [("cp_mismatch_pct", None, 2), ("pfd_reset_ps", 100, 300)],
    "bias":   [("vmid_share", 0.49, 0.51), ("settle_ns", None, 500)],
    "hold":   [("settle_4mv_lo_ns", None, SETTLE_WAIT_NS), ("settle_4mv_hi_ns", None, SETTLE_WAIT_NS)],
    "osc":    [("f_low_ghz", None, 3.90), ("f_high_ghz", 4.10, None), ("overlap_pct", 30, None),
               ("reach_mhz", 70, None), ("monotonic", 1, None)],
}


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


def judge(bench, values):
    """(figure, value or None, verdict) for each criterion of the bench."""
    rows = []
    for name, least, most in CRITERIA[bench]:
        value = values.get(name)
        if value is None:
            rows.append((name, None, "not printed"))
            continue
        inside = (least is None or value >= least) and (most is None or value <= most)
        rows.append((name, value, "met" if inside else "missed"))
    return rows


def run(bench, corner):
    """One bench at one crossing; its figures are kept under build/crossings."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec" / bench / corner
    logs = "".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log")))
    RECORD.mkdir(parents=True, exist_ok=True)
    record = {"code": result.returncode, "figures": figures(logs)}
    (RECORD / f"{bench}.{corner}.json").write_text(json.dumps(record))
    return record


def recorded(bench, corner):
    path = RECORD / f"{bench}.{corner}.json"
    if not path.is_file():
        return None
    record = json.loads(path.read_text())
    return record["code"], record["figures"]


def bounds(least, most):
    if least is not None and most is not None:
        return f"{least:g}" if least == most else f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


def main(benches):
    unknown = [bench for bench in benches if bench not in CRITERIA]
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}; the benches are {', '.join(CRITERIA)}")
        return 2
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    # One bench's corners run in turn, as each signoff sim empties its folder.
    def bench_runs(bench):
        return [run(bench, corner) for corner in CORNERS]

    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(bench_runs, benches or list(CRITERIA)))

    lines = ["# ducq4 crossings", "",
             "Each block's own bench was run once at each crossing of the specification's ranges by "
             f"`make crossings` (benches/crossings.py), the last of them on commit {commit}, on the "
             "schematic. The corners are ss at 1.71 V and -40 C with res and cap high (slow_cold), ff at "
             "1.71 V and 125 C with res and cap low (fast_hot_low), ff at 1.89 V and -40 C with res and "
             "cap high (fast_passives_high), and ss at 1.71 V and 125 C with res and cap low "
             "(slow_passives_low). The table below gives each figure against the bound that shows the "
             "block working.", "",
             "| Bench | Figure | Bound | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    misses = 0
    for bench in CRITERIA:
        for k, (name, least, most) in enumerate(CRITERIA[bench]):
            cells = []
            for corner in CORNERS:
                found = recorded(bench, corner)
                if found is None:
                    value, verdict = None, "not run"
                else:
                    code, values = found
                    _, value, verdict = judge(bench, values)[k]
                    if code != 0 and value is None:
                        verdict = "run failed"
                if verdict != "met":
                    misses += 1
                cells.append(f"{value:.4g} {verdict}" if value is not None else verdict)
            lines.append(f"| {bench} | {name} | {bounds(least, most)} | " + " | ".join(cells) + " |")
    lines += ["", f"Figures outside their bound, missing or not run: {misses}."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"crossings: {misses} figures outside their bound, missing or not run; "
          f"see {REPORT.relative_to(ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
