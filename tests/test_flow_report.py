"""Stock flow report tests"""

import json
from pathlib import Path

import pytest

from wachi import flow_report
from wachi.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def corner(setup_ns, hold_ns):
    return {"setup_slack_s": setup_ns * 1e-9, "hold_slack_s": hold_ns * 1e-9}


# Known reports
# The metrics come from a clean run of the accumulator, with counts raised
# (3 DRC, 1 antenna net, 2 slew, 5 setup) so that every term of the sum shows.

def test_violations_add_routing_and_repair_leftovers():
    route = flow_report.read_metrics(case("route_metrics.json"))
    final = flow_report.read_metrics(case("final_metrics.json"))
    print("3 + 1 left by routing, 2 + 5 by repair")
    assert flow_report.violations(route, final) == 11


def test_corner_figures_of_the_slow_corner():
    figures = flow_report.corner_figures(case("sta_slow.log"))
    assert figures["setup_slack_s"] == pytest.approx(7.8714e-10, rel=1e-4)
    assert figures["hold_slack_s"] == pytest.approx(7.8039e-11, rel=1e-4)
    assert figures["die_area_um2"] == pytest.approx(179.185, rel=1e-5)
    assert figures["cell_area_um2"] == pytest.approx(67.068, rel=1e-5)


def test_total_power_of_the_typical_corner():
    assert flow_report.total_power_w(case("sta_typical.log")) == pytest.approx(4.17e-4, rel=1e-3)


def test_worst_slacks_from_the_known_logs():
    corners = {name: flow_report.corner_figures(case(f"sta_{name}.log")) for name in ("slow", "fast")}
    setup, hold = flow_report.worst_slacks(corners)
    print(f"setup {setup:.4f} ns from slow, hold {hold:.4f} ns from fast")
    assert setup == pytest.approx(0.78714, rel=1e-4)
    assert hold == pytest.approx(0.036679, rel=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_take_each_minimum_in_either_order(order):
    first, second = order
    corners = {first: corner(-0.2, 0.05), second: corner(0.1, -0.01)}
    setup, hold = flow_report.worst_slacks(corners)
    assert setup == pytest.approx(-0.2)
    assert hold == pytest.approx(-0.01)


# Garbled and missing reports

def test_missing_corner_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slacks({"slow": corner(0.1, 0.1)})


def test_metrics_that_are_not_json_fail():
    with pytest.raises(ReportError):
        flow_report.read_metrics(case("route_metrics.json")[:-40])


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True, float("nan")])
def test_garbled_count_fails(value):
    route = flow_report.read_metrics(case("route_metrics.json"))
    final = flow_report.read_metrics(case("final_metrics.json"))
    final["finish__timing__drv__max_cap"] = value
    with pytest.raises(ReportError):
        flow_report.violations(route, final)


def test_missing_count_fails():
    route = json.loads(case("route_metrics.json"))
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(ReportError):
        flow_report.violations(route, flow_report.read_metrics(case("final_metrics.json")))


def test_cut_corner_log_fails():
    text = case("sta_fast.log")
    with pytest.raises(ReportError):
        flow_report.corner_figures(text[:text.index("hold_slack_s")])


@pytest.mark.parametrize("line", ["setup_slack_s = 1e+30", "setup_slack_s = -nan", "setup_slack_s = 7.9e-10ns"])
def test_garbled_slack_fails(line):
    text = case("sta_slow.log").replace("setup_slack_s = 7.871399088088538e-10", line)
    with pytest.raises(ReportError):
        flow_report.corner_figures(text)


def test_slack_printed_twice_with_different_values_fails():
    text = case("sta_slow.log") + "hold_slack_s = -1e-11\n"
    with pytest.raises(ReportError):
        flow_report.corner_figures(text)


def test_power_report_without_total_fails():
    text = "\n".join(line for line in case("sta_typical.log").splitlines() if not line.startswith("Total"))
    with pytest.raises(ReportError):
        flow_report.total_power_w(text)


def test_power_total_that_does_not_add_up_fails():
    text = case("sta_typical.log").replace("4.17e-04 100.0%", "8.34e-04 100.0%")
    with pytest.raises(ReportError):
        flow_report.total_power_w(text)
