#!/usr/bin/env python3
"""Logic bench: pll_logic in Icarus around the loop model"""

import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
SOURCES = ["frac_acc.sv", "regs.sv", "sequencer.sv", "band_search.sv", "lock_detect.sv", "dtc_lms.sv", "dcc_loop.sv", "pll_logic.sv"]
TEST_MODULE = "benches.logic.test_pll_logic"


def progress(text):
    print(f"[logic] {text}", flush=True)


def fail(text):
    print(f"[logic] failed: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def cases():
    """Names of the cocotb tests in the test module, in file order."""
    import ast
    tree = ast.parse((ROOT / "benches" / "logic" / "test_pll_logic.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(getattr(getattr(decorator, "func", decorator), "attr", None) == "test" for decorator in node.decorator_list)]


def main():
    strict = "--strict" in sys.argv[1:]
    chosen = [argument for argument in sys.argv[1:] if argument != "--strict"]
    unknown = set(chosen) - set(cases())
    if unknown:
        fail(f"no case named {', '.join(sorted(unknown))}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed ({error})")
    sources = [ROOT / "rtl" / name for name in SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        fail(f"missing RTL: {', '.join(missing)}")

    # Compile
    progress(f"compiling {len(sources)} files in Icarus into {folder}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="pll_logic", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    except Exception as error:
        fail(f"compile failed: {error}")

    # Run every case
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    os.environ["LOGIC_CHECKS"] = str(checks)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    sys.path.insert(0, str(ROOT))
    try:
        runner.test(hdl_toplevel="pll_logic", test_module=TEST_MODULE, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=1,
                    test_filter=r"(^|\.)(" + "|".join(chosen) + ")$" if chosen else None)
    except Exception as error:
        progress(f"the simulation reported: {error}")

    # Count failed checks, and a case that stopped or never ran as one more
    if not results.is_file() or not checks.is_file():
        fail("no results were written")
    try:
        tests = {case.get("name"): case for case in ElementTree.parse(results).getroot().iter("testcase")}
        rows = [json.loads(line) for line in checks.read_text().splitlines() if line.strip()]
    except (ElementTree.ParseError, json.JSONDecodeError) as error:
        fail(f"results cannot be parsed: {error}")
    failures = 0
    for name in chosen or cases():
        own = [row for row in rows if row.get("test") == name]
        failed = sum(1 for row in own if "check" in row and not row["passed"])
        finished = any(row.get("finished") for row in own)
        ran = name in tests
        missed = 0 if ran and finished else 1
        failures += failed + missed
        state = "did not run" if not ran else ("stopped before its end" if not finished else "")
        progress(f"case {name}: {sum('check' in row for row in own)} checks, {failed} failed{', ' + state if state else ''}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"failures = {failures}", flush=True)

    # Fail the command itself only when asked, as a fault's own test does
    if strict and failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
