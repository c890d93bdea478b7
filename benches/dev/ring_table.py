#!/usr/bin/env python3
"""Ring frequency and current against a forced starved rail"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from ring_design import CORNERS, deck
from wachi.measure import frequency_hz

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("--corner", default="tt")
parser.add_argument("--temp", type=float, default=25)
parser.add_argument("--band", type=int, default=55)
parser.add_argument("--vsn", default="0.0,0.05,0.1,0.15,0.2,0.25,0.3,0.35")
parser.add_argument("--stop", type=float, default=1.6e-9)
parser.add_argument("--folder", default="/tmp/ring/dev/table")
parser.add_argument("--out", required=True)
args = parser.parse_args()
vdd = CORNERS[args.corner][1]
os.makedirs(args.folder, exist_ok=True)
subprocess.run(["cp", "/tmp/ring/init/.spiceinit", args.folder])
rows = []
for index, vsn in enumerate(float(x) for x in args.vsn.split(",")):
    stem = f"t{index}"
    text = deck(os.path.abspath(args.cell), args.corner, args.temp, 0.35, [(args.band, args.stop, 2e-12)], stem, vsn)
    text = text.replace("* ring sizing\n", f"* ring sizing\n.param vforce={vsn}\n")
    text = text.replace(" v(xring.vsn)\n", " i(v.xring.vforce)\n")
    open(os.path.join(args.folder, stem + ".sp"), "w").write(text)
    result = subprocess.run(["ngspice", "-b", stem + ".sp"], cwd=args.folder, capture_output=True, text=True)
    if result.returncode:
        print(result.stdout[-1500:])
        sys.exit(1)
    data = np.loadtxt(os.path.join(args.folder, f"{stem}_0.txt"))
    t, v, isup, iforce = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    half = t > t[-1] / 2
    try:
        f = frequency_hz(t[half], v[half], vdd / 2, skip=0)
    except ValueError:
        break
    rows.append((vsn, f, -np.mean(isup[half]), np.mean(iforce[half])))
    print(f"vsn {vsn:.3f}: f {f/1e9:.4f} GHz, supply {-np.mean(isup[half])*1e3:.3f} mA, rail {np.mean(iforce[half])*1e3:.3f} mA", flush=True)
np.savetxt(args.out, np.array(rows), header="vsn f supply rail")
