# ==============================================================================
# ngspice.py  deck set-up, batch runs and printed figures
# ==============================================================================

import contextlib
import fcntl
import os
import pathlib
import random
import re
import subprocess
import sys
import tempfile
import threading
import time

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|simulation interrupted|"
                    r"could not find a valid modelname|Timestep too small|"
                    r"no such vector", re.IGNORECASE)


# snload reports a short or foreign snapshot this way and then carries on
_SNAPSHOT = re.compile(r"Unable to read|expected \d+, but got \d+|size for vector|different version",
                       re.IGNORECASE)
_PAUSE = re.compile(r"condition met: stop|pause requested")
_INTERRUPTED = re.compile(r"^\s*(tran )?simulation interrupted\s*$")


_runs = {"count": 0, "lock": threading.Lock()}

# Sign-off starts every bench of every corner together and each bench runs up
# to three ngspice processes, several per core. On an eight-core machine a
# window deck took 46 s of processor time beside 22 other runs and 40 s beside
# 7, so every run of the project's benches takes one of a core count of lock
# files first. The folder is the machine's, so that the faults' copies of the
# project share it.
SLOT_FOLDER = os.path.join(tempfile.gettempdir(), "nonivo-ngspice-slots")
SLOT_POLL = 0.2            # s, longest random wait before each try

_refused = {"cells": [], "lock": threading.Lock()}


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Corner:
    """The corner a bench runs at, from the environment that signoff sets."""

    def __init__(self, name, vdd, temp, header, netlist, folder):
        self.name = name
        self.vdd = vdd
        self.temp = temp
        self.header = header
        self.netlist = netlist
        self.folder = pathlib.Path(folder)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("environment lacks " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])


def header_lines(corner):
    """Model and cell includes at the head of every deck."""
    return [f".include {corner.header}", f".include {corner.netlist}",
            ".option method=trap"]


@contextlib.contextmanager
def refusing(cells):
    """While inside, every run in this process fails on a deck that places one of cells."""
    with _refused["lock"]:
        _refused["cells"].append(frozenset(cells))
    try:
        yield
    finally:
        with _refused["lock"]:
            _refused["cells"].remove(frozenset(cells))


def placed_cells(deck):
    """Names of the subcircuits that the deck's instance lines place."""
    cells = set()
    for line in deck.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0][0] not in "xX":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional:
            cells.add(positional[-1])
    return cells


def _check_refused(deck, name):
    """Fail on a deck that places a cell which a shared measurement under way left out of its key."""
    with _refused["lock"]:
        refused = set().union(*_refused["cells"]) & placed_cells(deck)
    if refused:
        raise SimulationError(f"{name}: the deck places {', '.join(sorted(refused))}, which the measurement "
                              "under way left out of its cache key")


def run(deck, folder, name, timeout=None, breakpoints=False):
    """Run one batch deck; returns the log, raises SimulationError on any failure.

    With breakpoints, a transient that a 'stop when' condition paused (and a later
    resume continued) is not an error, and the caller must check where it ended.
    """
    _check_refused(deck, name)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    with _runs["lock"]:
        _runs["count"] += 1

    return _checked(["ngspice", "-b", deck_path.name], None, folder, name, timeout, breakpoints)


def resume(netlist, snapshot, commands, folder, name, timeout=None):
    """Continue a transient from the state that a batch deck saved with snsave; returns the log.

    netlist must be the saved deck's text before its .control block, so that
    ngspice builds the same circuit, mismatch draws included. Sources that the
    deck altered are back at their netlist values after the load, so commands
    must alter them again before the first resume. snload also sets the
    devices up at 27 C, so at another temperature the commands must start
    with an altermod, which sets them up again at the restored one. 'stop
    when' pauses are allowed, as in run with breakpoints.
    """
    snapshot = pathlib.Path(snapshot)
    if not snapshot.is_file():
        raise SimulationError(f"{name}: no snapshot {snapshot} to continue from")
    _check_refused(netlist, name)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / f"{name}.net"
    netlist_path.write_text(netlist.rstrip() + "\n.end\n")
    script = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"snload {netlist_path.name} {snapshot.resolve()}"] + list(commands) + ["quit"]
    script_path = folder / f"{name}.cmd"
    script_path.write_text("\n".join(script) + "\n")
    with _runs["lock"]:
        _runs["count"] += 1
    log = _checked(["ngspice", "-p"], script_path, folder, name, timeout, True)
    damaged = next((line.strip() for line in log.splitlines() if _SNAPSHOT.search(line)), None)
    if damaged:
        raise SimulationError(f"{name}: the snapshot {snapshot} did not load: {damaged} "
                              f"(see {folder / (name + '.log')})")
    return log


def slot_count():
    """Processors this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@contextlib.contextmanager
def slot(folder=None, count=None, poll=SLOT_POLL):
    """Hold one of count lock files in folder, waiting while all are held.

    The locks are the kernel's, so a process that dies frees its slot. Every
    try, the first too, comes after a random part of poll, so that a bench
    which has just freed a slot has no head start over those waiting.
    """
    folder = pathlib.Path(folder or SLOT_FOLDER)
    count = slot_count() if count is None else count
    if count < 1:
        raise SimulationError(f"{count} ngspice slots")
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        time.sleep(random.uniform(0, poll))
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return


def _checked(command, stdin_path, folder, name, timeout, breakpoints):
    """Run ngspice in folder and return its log, raising SimulationError on any failure."""
    log_path = folder / f"{name}.log"
    try:
        with open(stdin_path or os.devnull) as stdin, slot():
            result = subprocess.run(command, cwd=folder, stdin=stdin, capture_output=True, text=True,
                                    timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")

    paused = False
    for line in log.splitlines():
        if breakpoints and _PAUSE.search(line):
            paused = True
            continue
        if paused and _INTERRUPTED.search(line):
            paused = False
            continue
        if _FATAL.search(line):
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def figures(log, names):
    """Values of 'name = number' lines; every requested name must be there once."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            key, text = match.groups()
            if key in found:
                raise SimulationError(f"{key} printed twice")
            try:
                found[key] = float(text)
            except ValueError as error:
                raise SimulationError(f"{key} = {text} is not a number") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("not printed: " + ", ".join(missing))
    return found


def repository_path(relative):
    """Absolute path of a file of the repository, for includes in decks run elsewhere."""
    return str(pathlib.Path(__file__).resolve().parent.parent / relative)


def print_figures(report):
    """Figures as 'name = number' lines, the form the sign-off reads."""
    for key, value in report.items():
        print(f"{key} = {value:.6g}")


def run_count():
    """ngspice runs this process has started."""
    with _runs["lock"]:
        return _runs["count"]


def bench_main(main, name):
    """Run a bench; a failed simulation or measurement exits non-zero with its reason.

    The wall time and the ngspice run count go to the log either way, and as
    figures after a bench that finished.
    """
    from nonivo.measure import MeasureError
    started = time.time()
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    else:
        print_figures({"bench_seconds": time.time() - started, "ngspice_runs": run_count()})
    finally:
        print(f"{name} bench: {time.time() - started:.0f} s of wall time, {run_count()} ngspice runs",
              file=sys.stderr)


def cells_netlist(path, drawn=None):
    """Every cell of the repository in one file, for decks run outside sign-off.

    drawn maps a cell name to its extracted netlist, which then replaces the
    cell's schematic.
    """
    drawn = drawn or {}
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cells = {cell.stem: cell for cell in sorted(pathlib.Path(repository_path("cells")).glob("*.spice"))}
    for name, extracted in drawn.items():
        if name not in cells:
            raise SimulationError(f"no schematic of {name} for its extracted netlist to replace")
        if not pathlib.Path(extracted).is_file():
            raise SimulationError(f"{extracted} does not exist; build and extract the layout of {name} first")
        cells[name] = pathlib.Path(extracted)
    path.write_text("".join(cells[name].read_text() for name in sorted(cells)))
    return str(path)


def kit_corner(folder, name, vdd, temp, process="tt", drawn=None):
    """A corner outside sign-off: the kit's own process section and every cell."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
                      f".temp {temp:g}\n.param vdd={vdd:g}\n")
    return Corner(name, vdd, temp, str(header), cells_netlist(folder / "cells.spice", drawn), folder)
