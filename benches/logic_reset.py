#!/usr/bin/env python3
"""Reset test of the logic top in Icarus Verilog"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from wachi.reset_log import count_unknown

ROOT = Path(__file__).resolve().parents[1]
UNITS = ["frac_acc", "regs", "sequencer", "band_search", "lock_detect", "dtc_lms", "spread", "dcc_loop", "pll_logic"]
TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_reset_tb.vvp"
    log = work / "logic_reset.log"

    # Compile the top and the test
    sources = [str(ROOT / "rtl" / f"{unit}.sv") for unit in UNITS] + [str(TESTBENCH)]
    print(f"logic_reset: compiling {len(UNITS)} units and the reset test")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_reset_tb", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"compile failed:\n{compiled.stdout}{compiled.stderr}")

    # Run it
    print("logic_reset: running the reset test")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        if line.startswith("reset:"):
            print(f"logic_reset: {line}")
    if ran.returncode != 0:
        fail(f"vvp exited with {ran.returncode}, log in {log}")

    # Count the unknown bits
    try:
        unknown, total = count_unknown(ran.stdout)
    except ValueError as error:
        fail(f"cannot read {log}: {error}")
    print(f"logic_reset: {total} output bits read, {unknown} unknown")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
