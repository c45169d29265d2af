# OpenROAD flow report tests

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_report.py")
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.dirname(SCRIPT))

import flow_report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def rewrite(tmp_path, name, old, new):
    """Copy of a case with one piece of text replaced."""
    with open(case(name)) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return str(path)


def run_script(report, metrics="route_known.json", sdc="final.sdc"):
    return subprocess.run([sys.executable, SCRIPT, "--route-metrics", case(metrics),
                           "--final-report", report, "--final-sdc", case(sdc)],
                          capture_output=True, text=True)


def test_known_slacks_and_corners():
    setup, hold, setup_paths, hold_paths = flow_report.worst_slacks(case("finish_known.rpt"))
    assert setup == 27.71
    assert hold == 0.21
    assert setup_paths == [("slow", 79.68), ("fast", 27.71)]
    assert hold_paths == [("slow", 19.47), ("fast", 0.21)]


def test_worst_slack_in_either_order():
    known = flow_report.worst_slacks(case("finish_known.rpt"))[:2]
    swapped = flow_report.worst_slacks(case("finish_swapped.rpt"))[:2]
    assert known == swapped == (27.71, 0.21)


def test_negative_slack_keeps_its_sign():
    setup, hold, _, _ = flow_report.worst_slacks(case("finish_negative.rpt"))
    assert setup == -1.20
    assert hold == -0.35


def test_final_route_count_not_an_iteration():
    assert flow_report.route_violations(case("route_known.json")) == 3


def test_derates_read():
    assert flow_report.derates(case("final.sdc")) == {"early": 0.95, "late": 1.05}


def test_missing_files_fail(tmp_path):
    absent = str(tmp_path / "absent")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.worst_slacks(absent)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(absent)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derates(absent)


def test_missing_or_garbled_sections_fail(tmp_path):
    broken = [
        case("finish_no_hold.rpt"),
        case("finish_truncated.rpt"),
        rewrite(tmp_path, "finish_known.rpt", "0.21   slack (MET)", "0.2l   slack (MET)"),
        rewrite(tmp_path, "finish_known.rpt", "0.21   slack (MET)", "0.21   slack (VIOLATED)"),
        rewrite(tmp_path, "finish_known.rpt", "Corner: fast\n", ""),
        rewrite(tmp_path, "finish_known.rpt", "Corner: fast", "Corner: typical"),
        rewrite(tmp_path, "finish_known.rpt", "-path_delay max\n-----", "-path_delay max\n-----\nNo paths found.\n-----"),
    ]
    for path in broken:
        with pytest.raises(flow_report.FlowReportError):
            flow_report.worst_slacks(path)


def test_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(case("route_no_count.json"))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(rewrite(tmp_path, "route_known.json", '"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 3'))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(rewrite(tmp_path, "route_known.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'))


def test_missing_or_weak_derate_fails(tmp_path):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derates(rewrite(tmp_path, "final.sdc", "set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.derates(rewrite(tmp_path, "final.sdc", "-early 0.9500", "-early 0.9800"))


def test_script_prints_three_figures():
    result = run_script(case("finish_negative.rpt"))
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["route_violations = 3", "setup_slack_ns = -1.2", "hold_slack_ns = -0.35"]


def test_script_fails_without_figures():
    for result in (run_script(case("finish_truncated.rpt")),
                   run_script(case("finish_known.rpt"), metrics="route_no_count.json")):
        assert result.returncode != 0
        assert " = " not in result.stdout
        assert "flow_report:" in result.stderr
