# ==============================================================================
# runcache.py  results of ngspice runs kept by what they simulate
# ==============================================================================
#
# The oscillator, model and loop benches at one corner run many of the same
# decks (the band search, the gain fits, the locking-range bisection). A run is
# kept under a key made of everything that decides its result: the deck's own
# text, the text of every file it includes, and of the subcircuits it reaches
# through its instances. Include paths and the cells that a deck does not reach
# are left out of the key, so the same run from another bench's folder, or from
# a copy of the repository with an unrelated cell changed, finds the result.
# Files under the kit's root are named, not read: the kit does not change under
# a run. ngspice runs one thread a deck, so a deck gives the same result twice.
#
# A run keeps the files that its own wrdata and write commands name, and
# nothing else: several decks may run at once in one folder, so what changed
# in the folder is not all theirs. A run that fails is not kept, nor one whose
# includes cannot all be read, nor one that did not write every file it names.
# Benches that ask for the same key at once take turns on a lock file: the
# first runs ngspice, the others copy its files.

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

ENVIRONMENT = "NONIVO_RUN_CACHE"   # folder of kept runs, or "off"
LAYOUT = "named outputs"           # what an entry holds; a change leaves older entries unread
_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
_VERSION = None


class Unkeyed(Exception):
    """A deck whose key cannot be made; it runs without being kept."""


def folder():
    """Folder of kept runs, or None when keeping is off."""
    value = os.environ.get(ENVIRONMENT)
    if value == "off":
        return None
    if value:
        return pathlib.Path(value)
    return pathlib.Path(__file__).resolve().parent.parent / "build" / "run_cache"


def logical_lines(text):
    """Lines with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _kit_root():
    root = os.environ.get("PDK_ROOT")
    return str(pathlib.Path(root).resolve()) if root else None


def split_file(text):
    """(top-level lines, {subcircuit name: its lines}) of a netlist file."""
    top, subcircuits, current = [], {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and current is None and len(words) > 1:
            current = words[1].lower()
            subcircuits[current] = [line]
        elif head == ".ends" and current is not None:
            subcircuits[current].append(".ends")
            current = None
        elif current is not None:
            subcircuits[current].append(line)
        else:
            top.append(line)
    return top, subcircuits


def instance_targets(lines):
    """Subcircuit names that the X lines among lines place."""
    names = set()
    for line in lines:
        if line[:1].lower() != "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if words:
            names.add(words[-1].lower())
    return names


def _read_includes(lines, base, seen, tops, subcircuits, kit):
    """Replace include lines by the included text, depth first; kit files by their path."""
    kept = []
    for line in lines:
        match = _INCLUDE.match(line)
        if not match:
            kept.append(line)
            continue
        path = pathlib.Path(os.path.expandvars(match.group(2).strip("'\"")))
        if not path.is_absolute():
            path = base / path
        resolved = path.resolve()
        if kit and str(resolved).startswith(kit + os.sep):
            kept.append(f".{match.group(1).lower()} kit:{resolved.relative_to(kit)}{match.group(3)}")
            continue
        if not resolved.is_file():
            raise Unkeyed(f"{resolved} is included but does not exist")
        if resolved in seen:
            continue
        seen.add(resolved)
        top, inner = split_file(resolved.read_text())
        subcircuits.update(inner)
        tops.append(_read_includes(top, resolved.parent, seen, tops, subcircuits, kit))
        kept.append(f".include <{len(tops) - 1}>{match.group(3)}")
    return kept


def key(deck, base):
    """Hex key of a deck run in folder base."""
    top, own = split_file(deck)
    tops, subcircuits = [], {}
    subcircuits.update(own)
    body = _read_includes(top, pathlib.Path(base), set(), tops, subcircuits, _kit_root())
    reached, pending = set(), set(instance_targets(body))
    for name in own:
        pending |= instance_targets(own[name])
    while pending:
        name = pending.pop()
        if name in reached or name not in subcircuits:
            continue
        reached.add(name)
        pending |= instance_targets(subcircuits[name])
    digest = hashlib.sha256()
    for part in [LAYOUT, version(), "\n".join(body)] + ["\n".join(t) for t in tops] + \
            ["\n".join(subcircuits[name]) for name in sorted(reached)]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def version():
    global _VERSION
    if _VERSION is None:
        try:
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
            _VERSION = (result.stdout + result.stderr).strip()
        except (OSError, subprocess.SubprocessError):
            _VERSION = "unknown"
    return _VERSION


def outputs(deck):
    """Files the deck's wrdata and write commands name, relative to its folder."""
    names = []
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() in ("wrdata", "write") and len(words) > 1 and words[1] not in names:
            names.append(words[1])
    return names


def run(deck, work, simulate):
    """simulate() runs the deck in folder work and returns its log; kept runs are copied instead.

    Returns (log, True when the result came from a kept run).
    """
    store = folder()
    if store is None:
        return simulate(), False
    work = pathlib.Path(work)
    try:
        entry = store / key(deck, work)
    except Unkeyed:
        # ngspice itself reports the missing file
        return simulate(), False
    store.mkdir(parents=True, exist_ok=True)
    with open(store / (entry.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file():
            for item in (entry / "files").iterdir():
                shutil.copy2(item, work / item.name)
            return (entry / "log").read_text(), True
        log = simulate()
        made = outputs(deck)
        if any("/" in file or not (work / file).is_file() for file in made):
            return log, False
        shutil.rmtree(entry, ignore_errors=True)
        (entry / "files").mkdir(parents=True)
        for file in made:
            shutil.copy2(work / file, entry / "files" / file)
        (entry / "log").write_text(log)
        (entry / "done").write_text("")
        return log, False
