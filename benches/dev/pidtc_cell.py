#!/usr/bin/env python3
"""Mid-cell position of one interpolator cell against its load, run from the repository root."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pidtc_env  # noqa: E402
from wachi import measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def deck(settings, cases, rise, next_fins):
    """Every case is (gate, lag, load, spacing); each gets its own end, mid and end cells."""
    vdd = settings["vdd"]
    lines = ["* cell sweep", f'.include "{settings["header"]}"', f'.include "{ROOT / "cells" / "pi.sp"}"',
             "Vdd vdd 0 {vdd}", "Vlo lo 0 0"]
    saved = []
    for index, (gate, lag, load, spacing) in enumerate(cases):
        t0 = 100e-12
        for name, delay in (("x", t0), ("y", t0 + spacing)):
            lines.append(f"V{name}{index} {name}{index} 0 pwl(0 0 {delay:.4g} 0 {delay + rise:.4g} {vdd})")
        for cell, (lead, lagin) in {"ex": ("x", "x"), "m": ("x", "y"), "ey": ("y", "y")}.items():
            out = f"{cell}{index}"
            lines.append(f"X{cell}{index} vdd 0 {lead}{index} {lagin}{index} {out} lo lo pi_cell "
                         f"load={load} extra=0 gate={gate} lagfins={lag}")
            lines += [f"Nn{out} nx{out} {out} 0 0 nmos_lvt nfin={next_fins}",
                      f"Np{out} nx{out} {out} vdd vdd pmos_lvt nfin={next_fins}"]
            saved.append(out)
    stop = 100e-12 + max(c[3] for c in cases) + 400e-12
    lines += [".options method=trap klu", f".tran 1p {stop:.4g} 0 1p", ".control", "set wr_singlescale", "run",
              "wrdata cells.txt " + " ".join(f"v({n})" for n in saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, stop


def main():
    corner = sys.argv[1]
    rise = float(sys.argv[2]) if len(sys.argv) > 2 else 20e-12
    next_fins = int(sys.argv[3]) if len(sys.argv) > 3 else 4
    settings = pidtc_env.settings(corner, f"/tmp/pidtc/{corner}")
    folder = Path(f"/tmp/pidtc/{corner}/cell")
    folder.mkdir(exist_ok=True)
    sizes = [(1, 2), (2, 2), (2, 3), (3, 3), (4, 5)]
    loads = ["0.5f", "1f", "2f", "4f", "8f"]
    spacings = [12.5e-12, 25e-12, 50e-12, 100e-12]
    cases = list(itertools.product(sizes, loads, spacings))
    cases = [(g, l, c, s) for (g, l), c, s in cases]
    text, saved, stop = deck(settings, cases, rise, next_fins)
    spice.run(text, folder, "cells")
    data = spice.read_columns(folder / "cells.txt", saved, stop)
    vdd = settings["vdd"]
    print(f"{corner} input rise {rise * 1e12:.0f} ps, next stage {next_fins} fins: mid position m (0.5 ideal)")
    table = {}
    for index, case in enumerate(cases):
        # the cells invert: falling output
        t = {cell: measure.edge_times(data["time"], data[f"{cell}{index}"], vdd / 2, rising=False)[0]
             for cell in ("ex", "m", "ey")}
        table[case] = ((t["m"] - t["ex"]) / (t["ey"] - t["ex"]), t["ex"] - 100e-12)
    for (g, l) in sizes:
        print(f" gate {g} lag {l}")
        for c in loads:
            row = [table[(g, l, c, s)] for s in spacings]
            print(f"   {c:>5}: " + "  ".join(f"{m:.2f} ({d * 1e12:4.1f})" for m, d in row))


if __name__ == "__main__":
    main()
