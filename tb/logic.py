# ==============================================================================
# logic.py        logic bench and reset test in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
BANDS = ROOT / "tests" / "cases" / "band_table.txt"

# bench, its source, the figure that it prints
BENCHES = (
    ("ctrl",  ROOT / "tb" / "ducq4_ctrl_tb.sv",  "failures"),
    ("reset", ROOT / "tb" / "ducq4_reset_tb.sv", "unknown_outputs"),
)


class BenchError(Exception):
    pass


def figure(text, name):
    """Return the count that a bench printed as 'name = N', exactly once."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"'{name} = N' printed {len(values)} times, once expected")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def bench_errors(text):
    """Lines in which a bench says that it could not run."""
    return [line for line in text.splitlines() if line.startswith("error:")]


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return output


def run_bench(name, source, folder, rtl_dir=ROOT / "rtl", options=()):
    rtl = sorted(str(path) for path in Path(rtl_dir).glob("*.sv"))
    if not rtl:
        raise BenchError(f"no RTL found in {rtl_dir}")
    program = f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", program, str(source), *rtl], folder, f"{name}_compile.log")
    output = run(["vvp", "-n", program, f"+bands={BANDS}", *options], folder, f"{name}.log")
    errors = bench_errors(output)
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures, problems = {}, []
    for name, source, label in BENCHES:
        try:
            output = run_bench(name, source, folder)
            for line in output.splitlines():
                if line.startswith(("case ", "FAIL ")):
                    print(line)
            figures[label] = figure(output, label)
        except (BenchError, OSError) as error:
            problems.append(str(error))

    for label, value in figures.items():
        print(f"{label} = {value}")
    for problem in problems:
        print(f"logic: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
