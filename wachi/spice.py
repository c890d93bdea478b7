"""ngspice runs for the benches, with a store of finished runs keyed by what they simulate"""

import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|undefined parameter|too (few|many) parameters|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """Run settings from the sign-off tool, or defaults for a run by hand."""
    return {
        "header": os.environ.get("SIGNOFF_HEADER"),
        "netlist": os.environ.get("SIGNOFF_NETLIST"),
        "folder": Path(os.environ.get("SIGNOFF_DIR", ".")),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "0.7")),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
    }


# Finished runs are kept in STORE, one folder a key, with the log and every
# file that the run wrote. The key is the deck with every file that it
# includes read in, its comments and the subcircuits that it does not
# instantiate left out, every other file that it names (a d_cosim library,
# an OSDI model) by its content, each .spiceinit that ngspice may read and the
# ngspice binary. Two runs with one key simulate the same circuit with the
# same options, and one thread of ngspice gives the same result each time,
# so the second reads the first's. A run whose files add up to more than
# STORE_LIMIT is not kept.
ROOT = Path(__file__).resolve().parent.parent
STORE = Path(os.environ.get("WACHI_SPICE_STORE", ROOT / "build" / "spice_store"))
STORE_OFF = os.environ.get("WACHI_SPICE_STORE") == "off"
STORE_LIMIT = 16 * 2**20
STORE_VERSION = "1"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
PATH = re.compile(r"(?<![\w.])/[\w.+-]+(?:/[\w.+-]+)+")


def _expanded(text, places, depth=0):
    """Deck text with each .include or .lib file read in where it is named.

    A relative name is looked for in places, as ngspice looks in the run
    folder and its source path; a .lib line that names no file (a section
    of a library) stays as it is.
    """
    if depth > 8:
        raise SimulationError("includes nest deeper than 8 files")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        named = Path(found.group(2).strip("\"'")) if found else None
        if named is not None and not named.is_absolute():
            named = next((place / named for place in places if (place / named).is_file()), named)
        if named is None or not named.is_file():
            lines.append(line)
            continue
        lines.append(f"* {found.group(1).lower()}{found.group(3)}")
        lines.append(_expanded(named.read_text(errors="replace"), [named.parent, *places], depth + 1))
    return "\n".join(lines)


def _reachable(text):
    """The text with every subcircuit that nothing outside it names left out.

    A subcircuit is kept when its name stands as a word in the lines outside
    every subcircuit or in a subcircuit already kept, which keeps all that
    an instance can reach and perhaps more.
    """
    outside, blocks, current = [], {}, None
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks.setdefault(current, []).append(line)
        elif current is not None:
            blocks[current].append(line)
            if key == ".ends":
                current = None
        else:
            outside.append(line)
    kept, seen = [], set()
    search = "\n".join(outside).lower()
    while True:
        words = set(re.findall(r"[\w.+-]+", search))
        found = sorted(name for name in blocks if name in words and name not in seen)
        if not found:
            break
        seen.update(found)
        search = "\n".join("\n".join(blocks[name]) for name in found).lower()
        kept += found
    return "\n".join(outside + [line for name in sorted(kept) for line in blocks[name]])


def _by_content(text, folder):
    """The text with every path to a file replaced by its content's digest, and the run folder and the project's root by marks."""
    def digest(found):
        path = Path(found.group(0))
        if path.is_file():
            return "file:" + hashlib.sha256(path.read_bytes()).hexdigest()
        return found.group(0)

    text = PATH.sub(digest, text)
    return text.replace(str(Path(folder).resolve()), "$FOLDER").replace(str(ROOT), "$ROOT")


def run_key(deck_text, folder):
    """The key of a run: what it simulates, with what and how."""
    folder = Path(folder).resolve()
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on the PATH")
    state = os.stat(binary)
    parts = [f"version {STORE_VERSION}", f"ngspice {binary} {state.st_size} {state.st_mtime_ns}"]
    # ngspice reads a .spiceinit from SPICE_USERINIT_DIR (which the sign-off
    # tool sets), HOME or the run folder, so every one of them is in the key
    places = (("folder", folder), ("SPICE_USERINIT_DIR", os.environ.get("SPICE_USERINIT_DIR")), ("HOME", os.environ.get("HOME")))
    for place, init in ((place, Path(path) / ".spiceinit") for place, path in places if path):
        parts.append(_by_content(init.read_text(errors="replace"), folder) if init.is_file() else f"no .spiceinit in {place}")
    # Comment lines (a deck's title among them) and blank lines simulate nothing
    text = "\n".join(line for line in _expanded(deck_text, [folder, ROOT]).splitlines()
                     if line.strip() and not line.lstrip().startswith("*"))
    parts.append(_by_content(_reachable(text), folder))
    return hashlib.sha256("\n\x00".join(parts).encode()).hexdigest()


def _files(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in Path(folder).iterdir() if path.is_file()}


def _simulate(folder, deck, log):
    """Run ngspice on the deck; return its exit code, its output and the files that it wrote."""
    before = _files(folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = _files(folder)
    written = sorted(name for name, mark in after.items()
                     if before.get(name) != mark and name not in (deck.name, log.name))
    return done.returncode, done.stdout + done.stderr, written


def _kept(key):
    """The store's entry for a key, or None where it is missing or lacks a file that its list names."""
    entry = STORE / key[:2] / key
    done = entry / "done"
    if not done.is_file():
        return None
    for line in done.read_text().splitlines()[1:]:
        name, size = line.rsplit(" ", 1)
        kept = entry / "files" / name
        if not kept.is_file() or kept.stat().st_size != int(size):
            return None
    return entry


def _keep(key, folder, returncode, text, written):
    if sum((Path(folder) / name).stat().st_size for name in written) > STORE_LIMIT:
        return
    staging = Path(tempfile.mkdtemp(prefix=f".{key[:8]}.", dir=STORE / key[:2]))
    (staging / "files").mkdir()
    for name in written:
        shutil.copy2(Path(folder) / name, staging / "files" / name)
    (staging / "log.txt").write_text(text)
    listed = [f"{name} {(staging / 'files' / name).stat().st_size}" for name in written]
    (staging / "done").write_text("\n".join([str(returncode), *listed]) + "\n")
    final = STORE / key[:2] / key
    # An entry that lacked a file is replaced
    if final.exists():
        shutil.rmtree(final, ignore_errors=True)
    try:
        os.rename(staging, final)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)


def run(deck_text, folder, name):
    """Write and run one deck in batch mode, or read the run from the store; return the log. Raise on any failure."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if STORE_OFF:
        returncode, text, _ = _simulate(folder, deck, log)
    else:
        key = run_key(deck_text, folder)
        STORE.mkdir(parents=True, exist_ok=True)
        # One run of a key at a time: a second bench that needs it waits and reads it
        (STORE / key[:2]).mkdir(exist_ok=True)
        with open(STORE / key[:2] / f"{key}.lock", "a") as guard:
            fcntl.flock(guard, fcntl.LOCK_EX)
            entry = _kept(key)
            if entry is None:
                returncode, text, written = _simulate(folder, deck, log)
                _keep(key, folder, returncode, text, written)
            else:
                returncode = int((entry / "done").read_text().splitlines()[0])
                text = (entry / "log.txt").read_text()
                for path in sorted((entry / "files").iterdir()):
                    shutil.copy2(path, folder / path.name)
                text += f"\n* read from the run store, entry {key[:16]}\n"
    log.write_text(text)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}; see {log}")
    found = FAILURE.search(text)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}'; see {log}")
    return text


def cpu_seconds():
    """CPU time of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path, names, t_stop):
    """Read a wrdata file written with wr_singlescale into a dict of arrays; check that it reached t_stop."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {1 + len(names)}")
    time = data[:, 0]
    if time[-1] < t_stop * (1 - 1e-6):
        raise SimulationError(f"{path} stops at {time[-1]:.4g} s, before {t_stop:.4g} s")
    return {"time": time} | {name: data[:, index + 1] for index, name in enumerate(names)}


def measure_value(text, name):
    """A .meas result from a log; a failed measure raises."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.I | re.M)
    if not found or found[-1].lower() == "failed":
        raise SimulationError(f"measure {name} failed")
    return float(found[-1])
