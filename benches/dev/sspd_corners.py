#!/usr/bin/env python3
"""Run the sampler, pump and bias dev benches at the corners and print their figures.

Run from the repository root:  python3 benches/dev/sspd_corners.py [bias|transfer|leak ...]
"""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
MODELS = "/opt/pdk/asap7/models"
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
    "ss_cold": ("SS", 0.665, -40, 1.2, 1.2),
    "ff_hot": ("FF", 0.735, 125, 0.8, 0.8),
}
SPICEINIT = (
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    f"osdi {MODELS}/osdi/bsimcmg.osdi\n"
)
FILTER_R = 10e3


def corner_deck(deck, corner, folder, params=None):
    """Copy a deck into folder with the corner's header, parameters and absolute includes."""
    process, vdd, temp, rscale, cscale = CORNERS[corner]
    text = open(os.path.join(ROOT, deck)).read()
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{deck}: parameter {name} not found")
    text = re.sub(r"7nm_TT\.pm", f"7nm_{process}.pm", text)
    text = re.sub(r"^\.param vdd=.*$",
                  f".param vdd={vdd} wire=0.15e-15 rscale={rscale} cscale={cscale} vt_sigma=0.02",
                  text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.include cells/", f".include {ROOT}/cells/", text, flags=re.M)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck, corner, params=None):
    """Run one deck at one corner; return its measures and run folder."""
    folder = tempfile.mkdtemp(prefix=f"{os.path.basename(deck)[:-3]}_{corner}_",
                              dir=os.environ.get("SSPD_RUN_DIR", tempfile.gettempdir()))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = corner_deck(deck, corner, folder, params)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    measures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    if "failed" in log or "aborted" in log.lower() or "timestep too small" in log.lower():
        raise RuntimeError(f"{deck} at {corner}: failed measure or aborted run, see {folder}")
    return measures, folder


def check_stop(measures, stop, label):
    end = measures.get("endtime")
    if end is None or end < stop * (1 - 1e-6):
        raise RuntimeError(f"{label}: run stopped at {end}, expected {stop}")


def bias_figures(corner):
    measures, folder = run("benches/dev/sspd_bias.sp", corner)
    check_stop(measures, 300e-9, f"bias {corner}")
    rscale = CORNERS[corner][3]
    data = np.loadtxt(os.path.join(folder, "sspd_gm.dat"))
    sweep, into = data[:, 0], data[:, 1]
    count = len(sweep) // 3
    if count < 100 or 3 * count != len(sweep):
        raise RuntimeError(f"bias {corner}: expected three transconductance sweeps")
    rows = []
    for k in range(3):
        x = sweep[k * count:(k + 1) * count]
        i = into[k * count:(k + 1) * count]
        j = int(np.argmin(abs(x)))
        gm = -(i[j + 2] - i[j - 2]) / (x[j + 2] - x[j - 2])
        rows.append((gm, i[j], i[np.argmin(abs(x - 0.35))], i[np.argmin(abs(x + 0.35))]))
    gm = rows[1][0]
    print(f"[{corner}] pump bias {measures['ipump'] * 1e6:.3f} uA, FLL bias {measures['ifll'] * 1e6:.3f} uA, "
          f"supply {-measures['isupply'] * 1e6:.1f} uA (bias and pump)")
    print(f"[{corner}] vmid {measures['vmid_v']:.4f} V, vlo {measures['vlo_v']:.4f} V, vhi {measures['vhi_v']:.4f} V, "
          f"pump bias at 90% after {measures['t_ready'] * 1e9:.1f} ns")
    for level, (g, offset, high, low) in zip(("low", "mid", "high"), rows):
        print(f"[{corner}] vctrl {level}: gm {g * 1e6:.3f} uS, offset {offset * 1e9:.1f} nA, "
              f"at +0.35 V {high * 1e9:.0f} nA, at -0.35 V {low * 1e9:.0f} nA")
    spread = (max(r[0] for r in rows) - min(r[0] for r in rows)) / gm
    print(f"[{corner}] gm spread over the vctrl window {spread * 100:.1f} %, "
          f"gm*R {gm * FILTER_R * rscale:.4f}")
    return gm


TVCO = 208.333e-12
TREF = 20 * TVCO
TREF_PLL = 4e-9
TRANSFER_COLUMNS = ["clk", "vin", "vhold", "vmid", "ictrl", "clk_s", "clk_h", "clk_hb",
                    "clk_c", "pulse", "sign", "vs"]
# vin delays that put the error from about -60 ps to +60 ps around the zero at tt
DELAYS_PS = [63, 43, 23, 13, 9, 6, 3, 0, -3, -7, -17, -37, -57]


def crossings(t, signal, level, rising=True):
    s = signal - level
    if rising:
        index = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        index = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[index] + (t[index + 1] - t[index]) * (-s[index]) / (s[index + 1] - s[index])


def transfer_point(corner, delay_ps):
    """One phase error: return the timing, held error, sign and pump charge of the last cycle."""
    vdd = CORNERS[corner][1]
    measures, folder = run("benches/dev/sspd_transfer.sp", corner, {"delay": f"{delay_ps}p"})
    check_stop(measures, 1e-9 + 4 * TREF, f"transfer {corner} {delay_ps} ps")
    data = np.loadtxt(os.path.join(folder, "sspd_transfer.dat"))
    t = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(TRANSFER_COLUMNS)}
    edges = crossings(t, wave["clk"], vdd / 2)
    if len(edges) != 4:
        raise RuntimeError(f"transfer {corner}: expected 4 clk edges, found {len(edges)}")
    start = edges[-1]
    vmid = float(np.interp(start, t, wave["vmid"]))

    def first(name, rising, after=start - 0.1e-9):
        times = crossings(t, wave[name], vdd / 2, rising)
        times = times[times > after]
        if len(times) == 0:
            raise RuntimeError(f"transfer {corner}: no edge on {name}")
        return float(times[0] - start)

    timing = {
        "clk_s fall": first("clk_s", False),
        "clk_h rise": first("clk_h", True),
        "clk_h fall": first("clk_h", False),
        "clk_hb rise": first("clk_hb", True),
        "clk_c rise": first("clk_c", True),
        "pulse rise": first("pulse", True),
        "pulse fall": first("pulse", False),
        "clk_c fall after clk fall": first("clk_c", False) - first("clk", False),
    }
    vin_edges = crossings(t, wave["vin"], vmid)
    error = float(start - vin_edges[np.argmin(abs(vin_edges - start))])
    held = float(np.interp(start + timing["pulse rise"], t, wave["vhold"])) - vmid
    sample = float(np.interp(start + timing["clk_h rise"], t, wave["vs"])) - vmid
    sign = float(np.interp(start + 1.5e-9, t, wave["sign"])) > vdd / 2
    window = (t >= start) & (t <= start + 2e-9)
    charge = float(np.trapezoid(wave["ictrl"][window], t[window]))
    return {"error": error, "held": held, "sample": sample, "sign": sign, "charge": charge,
            "timing": timing, "vmid": vmid}


def transfer_figures(corner):
    with ThreadPoolExecutor(max_workers=2) as pool:
        points = list(pool.map(lambda delay: transfer_point(corner, delay), DELAYS_PS))
    errors = np.array([p["error"] for p in points])
    held = np.array([p["held"] for p in points])
    charge = np.array([p["charge"] for p in points])
    order = np.argsort(errors)
    errors, held, charge = errors[order], held[order], charge[order]
    points = [points[k] for k in order]
    zero = float(np.interp(0.0, held, errors))
    relative = errors - zero
    near = abs(relative) <= 7e-12
    slope_v = np.polyfit(relative[near], held[near], 1)[0]
    slope_q = np.polyfit(relative[near], charge[near], 1)[0]
    timing = points[len(points) // 2]["timing"]
    print(f"[{corner}] timing after clk rises (ps): " +
          ", ".join(f"{name} {value * 1e12:.0f}" for name, value in timing.items()))
    order_ok = (timing["clk_s fall"] < timing["clk_h rise"] < timing["clk_h fall"]
                <= timing["clk_hb rise"] < timing["clk_c rise"]
                and timing["clk_hb rise"] < timing["pulse rise"] < timing["pulse fall"])
    print(f"[{corner}] phase order {'kept' if order_ok else 'BROKEN'}")
    print(f"[{corner}] zero of the held sample at clk minus vin crossing = {zero * 1e12:.1f} ps")
    for p, e in zip(points, relative):
        print(f"[{corner}] error {e * 1e12:+6.1f} ps: sample {p['sample'] * 1e3:+7.1f} mV, "
              f"vhold-vmid {p['held'] * 1e3:+7.1f} mV, sign {int(p['sign'])}, "
              f"charge {p['charge'] * 1e15:+7.3f} fC")
    signs_ok = all(p["sign"] == (p["held"] > 0) for p in points if abs(p["held"]) > 2e-3)
    print(f"[{corner}] sign agrees with vhold-vmid: {signs_ok}")
    gain = -slope_q / TREF_PLL
    print(f"[{corner}] sampled slope {slope_v:.3e} V/s, charge slope {slope_q:.3e} C/s, "
          f"detector-plus-pump gain {gain:.3e} A/s (current into vctrl per second of "
          f"late sampling, at 250 MHz)")
    return gain


def leak_figures(corner):
    measures, folder = run("benches/dev/sspd_leak.sp", corner)
    check_stop(measures, 1000e-9, f"leak {corner}")
    worst = {}
    for name, label in (("up", "pump off, vhold = vmid + 0.3 V"),
                        ("down", "pump off, vhold = vmid - 0.3 V"),
                        ("f1", "filter off, vpreset 0.2 V"),
                        ("f2", "filter off, vpreset vdd/2"),
                        ("f3", "filter off, vpreset vdd - 0.2 V")):
        data = np.loadtxt(os.path.join(folder, f"sspd_leak_{name}.dat"))
        if len(data) < 10:
            raise RuntimeError(f"leak {corner}: sweep {name} is short")
        current = data[:, 1]
        worst[name] = float(np.max(abs(current)))
        print(f"[{corner}] {label}: largest |leakage| over the window {worst[name] * 1e12:.1f} pA "
              f"(from {current.min() * 1e12:+.1f} to {current.max() * 1e12:+.1f} pA)")
    print(f"[{corner}] preset settles the empty filter to 1 mV in {measures['t_preset'] * 1e9:.0f} ns")
    return worst


LEVELS = [-0.15, -0.05, 0.0, 0.05, 0.15]


def levels_figures(corner):
    vdd = CORNERS[corner][1]
    measures, folder = run("benches/dev/sspd_levels.sp", corner)
    check_stop(measures, 61e-9, f"levels {corner}")
    data = np.loadtxt(os.path.join(folder, "sspd_levels.dat"))
    t = data[:, 0]
    clk, source, vmid, sample, vhold, hold = (data[:, 2 * k + 1] for k in range(6))
    edges = crossings(t, clk, vdd / 2)
    holds = crossings(t, hold, vdd / 2)
    pedestals = []
    for k, level in enumerate(LEVELS):
        edge = edges[3 * k + 2]
        opened = holds[holds > edge][0]
        before = float(np.interp(opened - 5e-12, t, sample) - np.interp(edge - 50e-12, t, source))
        held = float(np.interp(edge + 1.0e-9, t, vhold) - np.interp(edge - 50e-12, t, source))
        pedestals.append(before)
        print(f"[{corner}] vin = vmid {level:+.2f} V: sample minus vin {before * 1e3:+.2f} mV, "
              f"vhold minus vin {held * 1e3:+.2f} mV")
    spread = max(pedestals) - min(pedestals)
    print(f"[{corner}] pedestal spread over vmid +-0.15 V: {spread * 1e3:.2f} mV")
    print(f"[{corner}] refbuf: delay {measures['ref_delay'] * 1e12:.1f} ps, 10-90% rise "
          f"{measures['ref_rise'] * 1e12:.1f} ps, fall {measures['ref_fall'] * 1e12:.1f} ps")
    return spread


BENCHES = {"bias": bias_figures, "transfer": transfer_figures, "leak": leak_figures,
           "levels": levels_figures}


def main():
    names = sys.argv[1:] or list(BENCHES)
    corners = os.environ.get("SSPD_CORNERS", "tt,ss,ff,ss_cold,ff_hot").split(",")
    for name in names:
        print(f"running {name} at {', '.join(corners)}", flush=True)
        if name == "transfer":
            results = [BENCHES[name](corner) for corner in corners]
        else:
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = list(pool.map(BENCHES[name], corners))
        print(f"done {name}", flush=True)


if __name__ == "__main__":
    main()
