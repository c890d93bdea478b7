"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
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


def run(deck_text, folder, name):
    """Write and run one deck in batch mode; return the log. Raise on any failure."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log}")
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
