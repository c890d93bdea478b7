#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from wachi.flow_report import ReportError, corner_figures, read_metrics, total_power_w, violations, worst_slacks

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "asap7"
THREADS = 2

# Platform Liberty lists, by the corner that is read
LIBERTY = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}


def progress(text):
    print("flow:", text, flush=True)


def fail(text):
    print("flow: FAILED,", text, flush=True)
    sys.exit(1)


def copy_sources(source, top):
    """Copy the RTL and the flow files, and check that the top is there."""
    if source.exists():
        shutil.rmtree(source)
    for folder in ("rtl", "flow"):
        shutil.copytree(ROOT / folder, source / folder)
    declared = re.compile(rf"^\s*module\s+{re.escape(top)}\b", re.MULTILINE)
    if not any(declared.search(path.read_text()) for path in (source / "rtl").glob("*.sv")):
        fail(f"no module {top} in rtl/")


def make(flow_home, variables, targets, log):
    # Drop the calling make's job server, so that the flow runs one job at a time
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-j1", "-C", flow_home,
               *(f"{name}={value}" for name, value in variables.items()), *targets]
    with open(log, "w") as stream:
        return subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode


def liberty_lists(flow_home, variables, log):
    """The Liberty files that the flow itself picks for each corner."""
    if make(flow_home, variables, [f"print-{name}" for name in LIBERTY.values()], log):
        fail(f"the flow could not list its Liberty files, see {log}")
    printed = dict(re.findall(r"^(\w+): (.*)$", Path(log).read_text(), re.MULTILINE))
    lists = {}
    for corner, name in LIBERTY.items():
        files = printed.get(name, "").split()
        if not files or not all(Path(path).is_file() for path in files):
            fail(f"no Liberty files for the {corner} corner, see {log}")
        lists[corner] = files
    return lists


def read_corner(corner, libraries, source, results, out):
    """Time the routed database at one corner, with that corner alone loaded."""
    log = out / f"sta_{corner}.log"
    environment = dict(os.environ,
                       FLOW_LIBS=" ".join(libraries),
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(source / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
               str(source / "flow" / "report.tcl")]
    with open(log, "w") as stream:
        code = subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code:
        fail(f"OpenSTA stopped at the {corner} corner, see {log}")
    text = log.read_text()
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"OpenSTA reported an error at the {corner} corner, see {log}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="pll_logic", help="top module (default pll_logic)")
    top = parser.parse_args().top

    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    source = out / "src"
    work = out / "work"
    out.mkdir(parents=True, exist_ok=True)
    if work.exists():
        shutil.rmtree(work)
    copy_sources(source, top)

    # Run the stock flow
    variables = {
        "DESIGN_CONFIG": source / "flow" / "config.mk",
        "WORK_HOME": work,
        "FLOW_SOURCES": source,
        "FLOW_TOP": top,
        "NUM_CORES": THREADS,
    }
    started = time.monotonic()
    log = out / "flow.log"
    progress(f"running the stock flow on {top} in {work}, log in {log}")
    if make(flow_home, variables, [], log):
        fail(f"the stock flow stopped, see {log}")
    progress(f"routed in {(time.monotonic() - started) / 60:.1f} minutes")

    results = work / "results" / PLATFORM / top / "base"
    logs = work / "logs" / PLATFORM / top / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json", logs / "6_report.json"):
        if not path.is_file():
            fail(f"the flow left no {path.name}")

    # Time each corner in its own session
    lists = liberty_lists(flow_home, variables, out / "liberty.log")
    texts = {}
    for corner in LIBERTY:
        progress(f"reading the routed database at the {corner} corner")
        texts[corner] = read_corner(corner, lists[corner], source, results, out)

    try:
        count = violations(read_metrics((logs / "5_2_route.json").read_text(), "5_2_route.json"),
                           read_metrics((logs / "6_report.json").read_text(), "6_report.json"))
        corners = {corner: corner_figures(text) for corner, text in texts.items()}
        setup, hold = worst_slacks(corners)
        power = total_power_w(texts["typical"])
    except ReportError as error:
        fail(str(error))

    for corner in ("slow", "fast"):
        figures = corners[corner]
        progress(f"{corner} corner: setup slack {figures['setup_slack_s'] * 1e9:.3f} ns, "
                 f"hold slack {figures['hold_slack_s'] * 1e9:.3f} ns")
    progress("area and power at the typical corner, power at 250 MHz with an input activity of 0.1")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes, "
             f"{(time.monotonic() - started) / 60:.1f} minutes of wall time")

    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {corners['typical']['die_area_um2']:.2f}")
    print(f"cell_area_um2 = {corners['typical']['cell_area_um2']:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
