# ==============================================================================
# cache.py  one block characterisation per corner, shared by the benches
# ==============================================================================
#
# The model and loop benches measure the blocks at their corner with the same
# decks, about 20 minutes of simulation each. The first bench to ask computes
# the result; a second one waits on a file lock and reads it. The key holds
# every input the measurement reads: the corner's name, supply, temperature,
# header and cell netlist (comment lines left out, since the first one names
# the bench), the arguments, the project's Python sources and the ngspice
# version. Any change to one of them computes afresh. A measurement that never
# places a cell may leave that cell's definition out of its key, and ngspice
# then refuses any deck that places it while the measurement runs.

import fcntl
import hashlib
import os
import pathlib
import pickle
import subprocess

from nonivo import ngspice
from nonivo.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("nonivo", "model", "benches")
FOLDER = ROOT / "build" / "cache"


def _text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path} for the cache key: {error}") from error


def _netlist(path, without=()):
    """The netlist without comment lines and without the definitions of the cells named in without."""
    kept, skipping = [], None
    for line in _text(path).splitlines():
        words = line.split()
        if line.lstrip().startswith("*"):
            continue
        if skipping is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] in without:
            skipping = words[1]
        elif skipping is not None and words and words[0].lower() == ".ends":
            skipping = None
        elif skipping is None:
            kept.append(line)
    if skipping is not None:
        raise SimulationError(f"the definition of {skipping} in {path} has no .ends")
    return "\n".join(kept)


def _ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice -v failed: {error}") from error
    return result.stdout + result.stderr


def key(corner, name, arguments, without=()):
    """Hex digest of everything a characterisation at this corner reads."""
    digest = hashlib.sha256()
    parts = [name, repr(arguments), repr(sorted(without)), corner.name, repr(corner.vdd), repr(corner.temp),
             _text(corner.header), _netlist(corner.netlist, without), _ngspice_version()]
    for folder in SOURCES:
        for source in sorted((ROOT / folder).rglob("*.py")):
            parts += [str(source.relative_to(ROOT)), _text(source)]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def shared(name, corner, arguments, compute, folder=None, without=()):
    """compute(), or the stored result of the same call with the same inputs.

    arguments holds what compute reads besides the corner, as plain values.
    without names cells that compute never places; their definitions stay
    out of the key, and a deck that places one fails while compute runs.
    The lock is held while the first caller computes, so a second bench at
    the same corner waits for it rather than repeating the runs. A failed
    computation stores nothing and raises in its own bench, and the next
    caller then tries again.
    """
    folder = pathlib.Path(folder or os.environ.get("NONIVO_CACHE", FOLDER))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}-{corner.name}-{key(corner, name, arguments, without)[:24]}.pickle"
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            with open(path, "rb") as handle:
                return pickle.load(handle)
        with ngspice.refusing(without):
            value = compute()
        partial = path.with_suffix(".partial")
        with open(partial, "wb") as handle:
            pickle.dump(value, handle)
        partial.replace(path)
        return value
