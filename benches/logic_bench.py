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
SOURCES = ["frac_acc.sv", "regs.sv", "sequencer.sv", "band_search.sv", "lock_detect.sv", "dtc_lms.sv", "spread.sv", "dcc_loop.sv", "pll_logic.sv"]
TEST_MODULE = "benches.logic.test_pll_logic"
CASE_FILES = ROOT / "benches" / "logic"


def progress(text):
    print(f"[logic] {text}", flush=True)


def fail(text):
    print(f"[logic] failed: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def cases(module=TEST_MODULE):
    """Names of the cocotb tests in a test module, in file order."""
    import ast
    tree = ast.parse((ROOT / (module.replace(".", "/") + ".py")).read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(getattr(getattr(decorator, "func", decorator), "attr", None) == "test" for decorator in node.decorator_list)]


def simulate(folder, test_module, chosen=()):
    """Compile pll_logic in Icarus into folder and run the cocotb cases of test_module.

    Returns the cases that ran (name to JUnit element) and the rows that the
    cases wrote; raises RuntimeError when the tools, the RTL or the results
    are missing.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError(f"cocotb is not installed ({error})") from error
    sources = [ROOT / "rtl" / name for name in SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise RuntimeError(f"missing RTL: {', '.join(missing)}")

    # Compile
    progress(f"compiling {len(sources)} files in Icarus into {folder}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="pll_logic", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True)
    except Exception as error:
        raise RuntimeError(f"compile failed: {error}") from error

    # Run every case
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    os.environ["LOGIC_CHECKS"] = str(checks)
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    sys.path.insert(0, str(ROOT))
    try:
        runner.test(hdl_toplevel="pll_logic", test_module=test_module, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=1,
                    test_filter=r"(^|\.)(" + "|".join(chosen) + ")$" if chosen else None)
    except Exception as error:
        progress(f"the simulation reported: {error}")

    # Read what every case wrote
    if not results.is_file() or not checks.is_file():
        raise RuntimeError("no results were written")
    try:
        tests = {case.get("name"): case for case in ElementTree.parse(results).getroot().iter("testcase")}
        rows = [json.loads(line) for line in checks.read_text().splitlines() if line.strip()]
    except (ElementTree.ParseError, json.JSONDecodeError) as error:
        raise RuntimeError(f"results cannot be parsed: {error}") from error
    return tests, rows


def main():
    arguments = sys.argv[1:]
    strict = "--strict" in arguments
    module = TEST_MODULE
    if "--module" in arguments:
        at = arguments.index("--module")
        if at + 1 >= len(arguments) or not (CASE_FILES / f"test_{arguments[at + 1]}.py").is_file():
            fail("--module needs the name of a case file benches/logic/test_NAME.py")
        module = f"benches.logic.test_{arguments[at + 1]}"
        del arguments[at:at + 2]
    chosen = [argument for argument in arguments if argument != "--strict"]
    unknown = set(chosen) - set(cases(module))
    if unknown:
        fail(f"no case named {', '.join(sorted(unknown))}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        tests, rows = simulate(folder, module, chosen)
    except RuntimeError as error:
        fail(str(error))

    # Count failed checks, and a case that stopped or never ran as one more
    failures = 0
    for name in chosen or cases(module):
        own = [row for row in rows if row.get("test") == name]
        failed = sum(1 for row in own if "check" in row and not row["passed"])
        finished = any(row.get("finished") for row in own)
        ran = name in tests
        missed = 0 if ran and finished else 1
        failures += failed + missed
        state = "did not run" if not ran else ("stopped before its end" if not finished else "")
        progress(f"case {name}: {sum('check' in row for row in own)} checks, {failed} failed{', ' + state if state else ''}")

    # Print the figures that the cases measured
    for row in rows:
        if "figure" in row:
            print(f"{row['figure']} = {row['value']:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"failures = {failures}", flush=True)

    # Fail the command itself only when asked, as a fault's own test does
    if strict and failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
