#!/usr/bin/env python3
"""Corner runner for the FLL, divider and buffer dev decks.

Run from the repository root:
    python3 benches/dev/fll_run.py benches/dev/mmd_ratio.sp tt ss ff
A corner name may carry its own temperature, as in ss@-40 or ff@125, and an
argument NAME=VALUE replaces the deck's own ".param NAME=..." line.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = Path("/opt/pdk/asap7")
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}
KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_L"]
SPINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""


def kit_cells(folder):
    """Write the kit cells that the decks use, with devices named the way ngspice's OSDI models need."""
    text = (PDK / "netlist/asap7sc7p5t_28_L.sp").read_text()
    parts = re.split(r"(?im)^(?=\.subckt\s)", text)
    kept = []
    for part in parts:
        name = re.match(r"(?i)\.subckt\s+(\S+)", part)
        if not name or not any(cell in name.group(1) for cell in KIT_CELLS):
            continue
        part = part[: part.lower().index(".ends") + 5] + "\n"
        part = re.sub(r"(?m)^M", "NM", part)
        part = re.sub(r" W=\S+", "", part)
        part = re.sub(r"\$[XY]=\S+", "", part)
        part = re.sub(r"(?m)^\+\s*\n", "", part)
        kept.append(part)
    path = folder / "kit_cells.sp"
    path.write_text("* kit cells\n" + "".join(kept))
    return path


def corner_deck(deck, name, folder, cells, overrides=None):
    """Return the deck text with the corner's model card, parameters and temperature."""
    base, _, temp = name.partition("@")
    card, vdd, default_temp, rscale, cscale = CORNERS[base]
    temp = float(temp) if temp else default_temp
    root = Path.cwd()
    lines = []
    for line in deck.read_text().splitlines():
        low = line.lower()
        if low.startswith(".include") and "models/ngspice/7nm_" in low:
            line = f".include {PDK}/models/ngspice/7nm_{card}.pm"
        elif low.startswith(".include") and "asap7sc7p5t_28_l.sp" in low:
            line = f".include {cells}"
        elif low.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"')
            if not target.startswith("/"):
                line = f".include {root / target}"
        elif low.startswith(".param vdd="):
            line = f".param vdd={vdd} wire=0.15e-15 rscale={rscale} cscale={cscale} vt_sigma=0.02"
        elif low.startswith(".temp"):
            line = f".temp {temp}"
        elif low.startswith(".param ") and overrides and low.split()[1].split("=")[0] in overrides:
            key = low.split()[1].split("=")[0]
            line = f".param {key}={overrides[key]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, name, folder, cells, overrides=None):
    """Run one corner and return the measures, or raise when the run is incomplete."""
    tag = "_".join(f"{key}{value}" for key, value in (overrides or {}).items())
    path = folder / f"{deck.stem}_{name.replace('@', '_')}{'_' + tag if tag else ''}.sp"
    path.write_text(corner_deck(deck, name, folder, cells, overrides))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, env=env, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(log)
    measures, failed = {}, []
    for key, value in re.findall(r"(?m)^([a-z]\w*)\s+=\s+([-+0-9.eE]+)", log):
        measures[key] = float(value)
    failed = re.findall(r"(?im)^\s*(?:Error: )?measure\s+(\w+).*(?:failed|out of interval)", log)
    failed += re.findall(r"(?m)^(\w+)\s+=\s+failed", log)
    if "reached" not in measures:
        raise RuntimeError(f"{deck.name} at {name}: the run did not reach its stop time, see {folder}/{path.stem}.log")
    return measures, sorted(set(failed))


def main():
    deck = Path(sys.argv[1])
    overrides = dict(arg.lower().split("=", 1) for arg in sys.argv[2:] if "=" in arg)
    corners = [arg for arg in sys.argv[2:] if "=" not in arg] or ["tt", "ss", "ff"]
    folder = Path(os.environ.get("FLL_SCRATCH") or tempfile.mkdtemp(prefix="fll_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPINIT)
    cells = kit_cells(folder)
    for name in corners:
        print(f"running {deck.name} at {name}", flush=True)
        measures, failed = run(deck, name, folder, cells, overrides)
        for key, value in measures.items():
            if key != "reached":
                print(f"  {name:8s} {key:14s} {value:.6g}")
        for key in failed:
            print(f"  {name:8s} {key:14s} FAILED")


if __name__ == "__main__":
    main()
