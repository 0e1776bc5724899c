import os

import pytest

from kanrise import MeasurementError
from test_benches import ROOT, load


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


logic = load("logic")
flow = load("flow")


# logic bench

def test_summary_counts_read_by_name():
    figures = logic.read_summary(case("logic_vvp.txt"))
    assert figures == {"words": 128, "unknown_outputs": 2, "failures": 3}


@pytest.mark.parametrize("old, new", [
    ("failures = 3\n", ""),
    ("unknown_outputs = 2\n", ""),
    ("failures = 3", "failures = 3x"),
    ("failures = 3", "failures = -3"),
    ("unknown_outputs = 2", "unknown_outputs ="),
    ("failures = 3", "failures = 3\nfailures = 0"),
    ("words = 128", "words = 64"),
])
def test_summary_missing_garbled_or_short_fails(old, new):
    with pytest.raises(MeasurementError):
        logic.read_summary(case("logic_vvp.txt").replace(old, new))


def test_simulation_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module trim_dec (input logic [1:0] BAND\nendmodule\n")
    with pytest.raises(MeasurementError):
        logic.simulate("rtl", [str(broken)], str(tmp_path))


# flow bench

def test_corner_slack_known_answer():
    slacks = flow.read_corner_slack(case("flow_corners.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(58.3779)
    assert slacks[("fast", "hold")] == pytest.approx(40.1574)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(58.3779)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(40.1574)


def reordered(text):
    blocks = text.strip().split("\n\n")
    return "\n\n".join(blocks[2:] + blocks[:2]) + "\n"


@pytest.mark.parametrize("first, second", [("58.3779", "59.3461"), ("59.3461", "58.3779")])
@pytest.mark.parametrize("order", [lambda text: text, reordered])
def test_worst_corner_in_both_orders(first, second, order):
    text = case("flow_corners.rpt").replace("58.3779", "@").replace("59.3461", second).replace("@", first)
    slacks = flow.read_corner_slack(order(text))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(58.3779)


def test_negative_slack_is_worst():
    text = case("flow_corners.rpt").replace("40.3823", "-0.2150")
    assert flow.worst_slack(flow.read_corner_slack(text), "hold") == pytest.approx(-0.215)


@pytest.mark.parametrize("old, new", [
    ("BAND[0] (input)                      CB[1] (output)                         59.3461", "No paths found."),
    ("40.1574", "INF"),
    ("40.1574", "40.15x4"),
    ("corner fast hold", "corner fast setup"),
    ("corner slow hold", "corner typ hold"),
    ("58.3779\n", "58.3779\nBAND[1] (input)                      CB[0] (output)                         58.4012\n"),
    ("corner slow setup\n", "slack report\ncorner slow setup\n"),
])
def test_corner_report_garbled_or_incomplete_fails(old, new):
    with pytest.raises(MeasurementError):
        flow.read_corner_slack(case("flow_corners.rpt").replace(old, new))


def test_derate_must_be_in_the_final_sdc():
    flow.check_derate(case("flow_final.sdc"))
    with pytest.raises(MeasurementError):
        flow.check_derate(case("flow_final.sdc").replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(MeasurementError):
        flow.check_derate(case("flow_final.sdc").replace("set_timing_derate -early 0.9500\n", ""))


def test_route_violations_known_answer():
    assert flow.read_route_violations(case("flow_route.json"), case("flow_route_drc.rpt")) == 2
    assert flow.read_route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, report", [
    ("flow_route.json", ""),
    ('{"detailedroute__route__drc_errors": 2', "flow_route_drc.rpt"),
    ('{"detailedroute__route__wirelength": 812}', "flow_route_drc.rpt"),
    ('{"detailedroute__route__drc_errors": "2"}', "flow_route_drc.rpt"),
    ("flow_route.json", "flow_route_drc.rpt+garbage"),
])
def test_route_violations_missing_or_garbled_fails(metrics, report):
    metrics_text = case(metrics) if metrics.endswith(".json") else metrics
    if report.endswith("+garbage"):
        report_text = "DRC report\n" + case(report[:-len("+garbage")])
    else:
        report_text = case(report) if report else ""
    with pytest.raises(MeasurementError):
        flow.read_route_violations(metrics_text, report_text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.read_text(str(tmp_path / "6_corners.rpt"))
