# ----------------------------------------------------------------------------
# flow_report.py: figures of the OTP read path's ORFS run
# ----------------------------------------------------------------------------
"""Bench 'flow' (flow/run.sh) prints what this reads from the flow's work
folder:

    route_violations   detailed-route DRC errors plus antenna-violating nets
    setup_slack_ns     worst setup slack of the final report, slow and fast
    hold_slack_ns      worst hold slack of the final report, slow and fast

The final report must have read both corners' Liberty and an SDC with the
5 % derate, else no figure is given.

    python3 -m cedaro.flow_report WORK
"""
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "cedaro_otp_read"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class FlowReportError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise FlowReportError(f"cannot read {path}: {e.strerror}") from None


def metrics(text, name):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowReportError(f"{name} is no JSON: {e}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{name} holds no metrics")
    return data


def number(data, key, name):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{name}: {key} is {value!r}, no number")
    return value


def count(data, key, name):
    value = number(data, key, name)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{name}: {key} = {value} is no count")
    return int(value)


def check_setup(sdc, log):
    """The final report's SDC carries the derate, and its log read both corners."""
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", sdc, re.M)
        if len(found) != 1 or not math.isclose(float(found[0]), factor, abs_tol=1e-6):
            raise FlowReportError(f"final SDC: no single 'set_timing_derate -{edge} {factor}'")
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib$", log, re.M):
            raise FlowReportError(f"final report read no Liberty at corner {corner}")


def figures(route_json, finish_json, sdc, log):
    check_setup(sdc, log)
    route = metrics(route_json, "5_2_route.json")
    finish = metrics(finish_json, "6_report.json")
    return {
        "route_violations": count(route, "detailedroute__route__drc_errors", "5_2_route.json")
        + count(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
        "setup_slack_ns": number(finish, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": number(finish, "finish__timing__hold__ws", "6_report.json"),
    }


def read_work(work):
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    results = Path(work) / "results" / PLATFORM / DESIGN / "base"
    return figures(read_text(logs / "5_2_route.json"), read_text(logs / "6_report.json"),
                   read_text(results / "6_1_fill.sdc"), read_text(logs / "6_report.log"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cedaro.flow_report WORK", file=sys.stderr)
        return 2
    try:
        result = read_work(argv[0])
    except FlowReportError as e:
        print(f"flow failed: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
