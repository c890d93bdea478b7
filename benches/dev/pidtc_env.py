"""Corner settings for the pidtc runs by hand"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {
    "tt": ("7nm_TT.pm", 0.70, 25, 0.15e-15, 1.0),
    "ss": ("7nm_SS.pm", 0.665, 125, 0.15e-15, 1.2),
    "ss_wire2x": ("7nm_SS.pm", 0.665, 125, 0.30e-15, 1.2),
    "ff": ("7nm_FF.pm", 0.735, -40, 0.15e-15, 0.8),
}
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["ring", "phase_mux", "pi", "dtc", "refbuf", "sample_timing", "sspd"]


def settings(corner, folder, temp=None):
    """Header and netlist for a corner, written into folder, as the sign-off tool would."""
    model, vdd, default_temp, wire, scale = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = default_temp if temp is None else temp
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}", f".include {PDK}/asap7/models/ngspice/{model}", ".option seed=1",
        f".temp {temp}", f".param vdd={vdd}", f".param wire={wire}", f".param rscale={scale}",
        f".param cscale={scale}", ".param vt_sigma=0.02"]) + "\n")
    netlist = folder / "cells.spice"
    # PIDTC_PI names a trial interpolator in place of cells/pi.sp
    sources = {cell: ROOT / "cells" / f"{cell}.sp" for cell in CELLS}
    if os.environ.get("PIDTC_PI"):
        sources["pi"] = Path(os.environ["PIDTC_PI"])
        netlist = folder / f"cells_{sources['pi'].stem}.spice"
    # PIDTC_MUX names a trial phase mux in place of cells/phase_mux.sp
    if os.environ.get("PIDTC_MUX"):
        sources["phase_mux"] = Path(os.environ["PIDTC_MUX"])
    netlist.write_text("".join(sources[cell].read_text() + "\n" for cell in CELLS))
    # start-up file as the sign-off tool writes it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return {"header": str(header), "netlist": str(netlist), "folder": folder,
            "vdd": vdd, "corner": corner, "temp": temp}
