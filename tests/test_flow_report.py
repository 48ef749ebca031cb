"""Tests of cedaro.flow_report on report excerpts in tests/cases."""
import shutil
from pathlib import Path

import pytest

from cedaro.flow_report import FlowReportError, figures, main, read_work

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def run(route="flow_route.json", finish="flow_finish.json", sdc="flow_final.sdc",
        log="flow_report.log"):
    return figures(case(route), case(finish), case(sdc), case(log))


def test_known_answer():
    # DRC errors and antenna nets add up; hold and setup not swapped, sign kept
    assert run() == {"route_violations": 5, "setup_slack_ns": 37.0281, "hold_slack_ns": -0.077002}


@pytest.mark.parametrize("kw", [
    {"route": "flow_route_no_drc.json"},
    {"finish": "flow_finish_garbled.json"},
    {"finish": "flow_finish_string.json"},
    {"sdc": "flow_final_no_derate.sdc"},
    {"sdc": "flow_final_derate_10.sdc"},
    {"log": "flow_report_slow_only.log"},
])
def test_bad_inputs_fail(kw):
    with pytest.raises(FlowReportError):
        run(**kw)


def work_folder(tmp_path, skip=None):
    logs = tmp_path / "logs" / "sky130hd" / "cedaro_otp_read" / "base"
    results = tmp_path / "results" / "sky130hd" / "cedaro_otp_read" / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    files = {logs / "5_2_route.json": "flow_route.json", logs / "6_report.json": "flow_finish.json",
             results / "6_1_fill.sdc": "flow_final.sdc", logs / "6_report.log": "flow_report.log"}
    for path, name in files.items():
        if path.name != skip:
            shutil.copy(CASES / name, path)
    return tmp_path


def test_work_folder(tmp_path, capsys):
    assert read_work(work_folder(tmp_path))["route_violations"] == 5
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 5", "setup_slack_ns = 37.0281", "hold_slack_ns = -0.077002"]


@pytest.mark.parametrize("skip", ["5_2_route.json", "6_report.json", "6_1_fill.sdc", "6_report.log"])
def test_missing_report_fails(tmp_path, capsys, skip):
    with pytest.raises(FlowReportError):
        read_work(work_folder(tmp_path, skip))
    assert main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
