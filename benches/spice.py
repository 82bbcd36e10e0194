# ==============================================================================
# spice.py        corner environment and ngspice runs for command benches
# ==============================================================================

import os
import resource
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent


class Corner:
    def __init__(self, bench):
        self.bench = bench
        try:
            self.name    = os.environ["SIGNOFF_CORNER"]
            self.header  = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder  = Path(os.environ["SIGNOFF_DIR"])
            self.vdd     = float(os.environ["SIGNOFF_VDD"])
            self.temp    = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            sys.exit(f"{bench}: corner environment incomplete: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"{bench}: {path} is missing")
        self.vmid = self.vdd / 2
        self.cpu  = {}


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def stage(bench, name):
    """Print a stage's start and, when it ends, its CPU seconds, on stderr."""
    print(f"{bench}: {name} started", file=sys.stderr, flush=True)
    start = cpu_seconds()
    yield
    print(f"{bench}: {name} done in {cpu_seconds() - start:.0f} CPU s", file=sys.stderr, flush=True)


def ngspice(corner, name, body, includes=()):
    """Run one deck in its own folder; return the folder. Any error stops the bench."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    # The kit's models need ngspice's hsa compatibility mode.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    lines = [f"ducq4 {corner.bench} bench, {name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {path}" for path in includes]
    deck.write_text("\n".join(lines) + "\n.options method=trap\n" + body + "\n.end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        sys.exit(f"{corner.bench}: ngspice failed in {folder}: {errors[:3]}")
    return folder


def transient(corner, name, parts, step, stop, probes, includes=()):
    """One transient run of the deck parts; returns each probe by name, with time."""
    body = "\n".join(parts + [
        ".control",
        "set num_threads=1",
        f"tran {step} {stop}",
        "wrdata out.txt " + " ".join(probes.values()),
        ".endc"])
    folder = ngspice(corner, name, body, includes)
    return measure.read_columns(folder / "out.txt", list(probes))


def printed(folder, names, log="run.log"):
    """Figures that a deck echoed as 'name = number', each exactly once."""
    values = {}
    for line in (Path(folder) / log).read_text().splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if equals and key in names:
            if key in values:
                raise ValueError(f"{folder}: {key} printed twice")
            try:
                values[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"{folder}: {key} is not a number: {value.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{folder}: {', '.join(missing)} not printed")
    return values


def report(name, value):
    print(f"{name} = {value:.6g}")
