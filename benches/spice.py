# ==============================================================================
# spice.py        corner environment and ngspice runs for command benches
# ==============================================================================

import multiprocessing
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent

# Clock input of one divide-by-16, which stands in for the divider in
# oscillator runs that read neither fb nor dm. A lone div16 at tt draws 10.4 fC
# on the rising and 12.0 fC on the falling edge of its 2 GHz clock.
DIVIDER_INPUT = "5.7f"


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
    """Print a stage's start and, when it ends, its CPU and wall seconds, on stderr."""
    print(f"{bench}: {name} started", file=sys.stderr, flush=True)
    start, wall = cpu_seconds(), time.monotonic()
    yield
    print(f"{bench}: {name} done in {cpu_seconds() - start:.0f} CPU s, "
          f"{time.monotonic() - wall:.0f} s wall", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

WORKERS = 3


def _counted(corner, function, arguments):
    corner.cpu = {}
    start = cpu_seconds()
    result = function(corner, *arguments)
    return result, corner.cpu, cpu_seconds() - start


def side_by_side(corner, tasks, workers=WORKERS):
    """Independent calls in worker processes, at most workers at once. tasks
    maps a label to a function and the arguments that follow the corner.
    Returns the results by label in the order given, and adds each call's runs
    to corner.cpu in that order."""
    results = {}
    for name, (result, cpu) in counted_side_by_side(corner, tasks, workers).items():
        results[name] = result
        corner.cpu.update(cpu)
    return results


def counted_side_by_side(corner, tasks, workers=WORKERS):
    """As side_by_side, but returns each result with the CPU seconds of its
    runs, by run, and leaves corner.cpu alone.

    A worker counts the CPU of the ngspice runs that it waits for, so each
    call's own CPU is exact while others overlap it, and the bench's
    RUSAGE_CHILDREN takes in every worker once the pool has closed. The first
    failure cancels the calls not yet started and stops the bench when those
    in progress end.
    """
    bench = corner.bench
    names = list(tasks)
    if not names:
        raise ValueError(f"{bench}: no calls to run side by side")
    print(f"{bench}: {', '.join(names)} started side by side", file=sys.stderr, flush=True)
    start, wall = cpu_seconds(), time.monotonic()

    done = {}
    with ProcessPoolExecutor(min(workers, len(names)),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {pool.submit(_counted, corner, function, tuple(arguments)): name
                   for name, (function, *arguments) in tasks.items()}
        for future in as_completed(futures):
            name = futures[future]
            error = future.exception()
            if error is not None:
                print(f"{bench}: {name} failed, stopping once the runs in progress end",
                      file=sys.stderr, flush=True)
                pool.shutdown(cancel_futures=True)
                raise RuntimeError(f"{name} failed: {type(error).__name__}: {error}")
            done[name] = future.result()
            print(f"{bench}: {name} done in {done[name][2]:.0f} CPU s of its own",
                  file=sys.stderr, flush=True)

    print(f"{bench}: {', '.join(names)} done in {cpu_seconds() - start:.0f} CPU s together, "
          f"{time.monotonic() - wall:.0f} s wall", file=sys.stderr, flush=True)
    return {name: done[name][:2] for name in names}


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
