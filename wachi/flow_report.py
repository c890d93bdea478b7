"""Figures of the routed logic from the stock flow's reports"""

import json
import math
import re

# Left after detailed routing
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)

# Left by the flow's repair of slew, load, fanout, setup and hold
REPAIR_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)

CORNER_FIGURES = ("setup_slack_s", "hold_slack_s", "die_area_um2", "cell_area_um2")

# OpenSTA gives a slack of about 1e30 s where no path is constrained, so a
# slack beyond a microsecond means that nothing was timed.
LONGEST_SLACK_S = 1e-6

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", re.MULTILINE)


class ReportError(ValueError):
    pass


def read_metrics(text, name="metrics"):
    """The flow's metrics file as a dictionary."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{name} holds no table of metrics")
    return metrics


def _count(metrics, key):
    if key not in metrics:
        raise ReportError(f"{key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{key} is not a number: {value!r}")
    if value < 0 or value != int(value):
        raise ReportError(f"{key} is not a count: {value!r}")
    return int(value)


def violations(route_metrics, final_metrics):
    """Routing violations plus what timing repair left."""
    return (sum(_count(route_metrics, key) for key in ROUTE_COUNTS)
            + sum(_count(final_metrics, key) for key in REPAIR_COUNTS))


def corner_figures(text):
    """Slack in seconds and areas in um2 from one corner's OpenSTA log."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in CORNER_FIGURES:
            continue
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ReportError(f"{name} is not finite: {value!r}")
        if found.setdefault(name, number) != number:
            raise ReportError(f"{name} is printed twice with different values")

    missing = [name for name in CORNER_FIGURES if name not in found]
    if missing:
        raise ReportError("missing " + ", ".join(missing))
    for name in ("setup_slack_s", "hold_slack_s"):
        if abs(found[name]) > LONGEST_SLACK_S:
            raise ReportError(f"{name} of {found[name]:g} s means no constrained path")
    for name in ("die_area_um2", "cell_area_um2"):
        if found[name] <= 0:
            raise ReportError(f"{name} is not positive")
    return found


def total_power_w(text):
    """Total power in watts from OpenSTA's report_power."""
    if "(Watts)" not in text:
        raise ReportError("no power report in watts")
    totals = POWER_TOTAL.findall(text)
    if not totals:
        raise ReportError("the power report has no total")
    internal, switching, leakage, total = (float(value) for value in totals[-1])
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=0.02, abs_tol=1e-9):
        raise ReportError(f"the power total {total:g} W does not add up")
    return total


def worst_slacks(corners):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    for name in ("slow", "fast"):
        if name not in corners:
            raise ReportError(f"no figures at the {name} corner")
    setup = min(corners[name]["setup_slack_s"] for name in ("slow", "fast"))
    hold = min(corners[name]["hold_slack_s"] for name in ("slow", "fast"))
    return setup * 1e9, hold * 1e9
