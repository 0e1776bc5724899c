import itertools
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kanrise import MeasurementError, run_bench

RUN = ("ihp-sg13g2", "trim_dec", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = {"early": 0.95, "late": 1.05}
PATH_ROW = re.compile(r"(\S+) \([^)]*\)\s+(\S+) \([^)]*\)\s+(\S+)")


def flow_file(kind, name):
    return os.path.join(ROOT, "build", "flow", kind, *RUN, name)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")


def read_corner_slack(text):
    """Reads the worst path of each corner and check from the flow's summary report and returns
    {(corner, check): slack in ns}. A corner with no constrained path fails."""
    slacks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("Startpoint") or set(stripped) == {"-"}:
            continue
        header = re.fullmatch(r"corner (\w+) (setup|hold)", stripped)
        if header:
            current = (header.group(1), header.group(2))
            if current in slacks:
                raise MeasurementError(f"corner {current[0]} {current[1]} is reported twice")
            slacks[current] = None
            continue
        row = PATH_ROW.fullmatch(stripped)
        if current is None or not row:
            raise MeasurementError(f"unparsed line in the corner report: {stripped!r}")
        if slacks[current] is not None:
            raise MeasurementError(f"corner {current[0]} {current[1]} has two paths")
        try:
            slack = float(row.group(3))
        except ValueError:
            raise MeasurementError(f"slack {row.group(3)!r} is not a number")
        if not math.isfinite(slack):
            raise MeasurementError(f"corner {current[0]} {current[1]} has slack {row.group(3)}, no real path")
        slacks[current] = slack

    for key in itertools.product(CORNERS, CHECKS):
        if slacks.get(key) is None:
            raise MeasurementError(f"no {key[1]} path at corner {key[0]}")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def check_derate(sdc):
    """The final SDC must keep the derate that the slack is quoted with."""
    found = {}
    for match in re.finditer(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", sdc, re.M):
        found[match.group(1)] = float(match.group(2))
    for side, value in DERATE.items():
        if side not in found or not math.isclose(found[side], value):
            raise MeasurementError(f"final SDC has no {side} derate of {value}")


def read_route_violations(metrics_text, drc_text):
    """Returns the detailed router's violation count, which its DRC report must agree with."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise MeasurementError(f"route metrics are not JSON: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"route metrics give no violation count: {count!r}")

    listed = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and (not listed or not line[0].isspace()):
            raise MeasurementError(f"unparsed line in the DRC report: {line!r}")
    if listed != count:
        raise MeasurementError(f"DRC report lists {listed} violations, the route metrics {count}")
    return count


def main():
    slacks = read_corner_slack(read_text(flow_file("reports", "6_corners.rpt")))
    check_derate(read_text(flow_file("results", "6_final.sdc")))
    violations = read_route_violations(read_text(flow_file("logs", "5_2_route.json")),
                                       read_text(flow_file("reports", "5_route_drc.rpt")))
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    run_bench(main, "flow")
