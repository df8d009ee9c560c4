import shutil
from pathlib import Path

import pytest

from dattap import flow

CASES = Path(__file__).parent / "cases" / "flow"
REPORT = (CASES / "finish.rpt").read_text()


def swap_paths(report, delay):
    title = f"finish report_checks -path_delay {delay}"
    body = flow.section(report, title)
    head, first, second = body.split("Startpoint:")
    return report.replace(body, head + "Startpoint:" + second.rstrip("\n") + "\n\n\n"
                          + "Startpoint:" + first.rstrip("\n") + "\n\n\n")


def work_folder(root):
    reports, logs = root / "reports" / flow.STAGE, root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    return root


# KNOWN REPORT
def test_known_slacks():
    assert flow.worst_slack(REPORT, "max") == pytest.approx(24515.59, abs=1e-6)
    assert flow.worst_slack(REPORT, "min") == pytest.approx(0.15, abs=1e-6)


def test_corners_in_both_orders():
    for delay in ("max", "min"):
        swapped = swap_paths(REPORT, delay)
        assert swapped != REPORT
        before = flow.corner_slacks(flow.section(REPORT, f"finish report_checks -path_delay {delay}"))
        after = flow.corner_slacks(flow.section(swapped, f"finish report_checks -path_delay {delay}"))
        assert before == after
        assert flow.worst_slack(swapped, delay) == flow.worst_slack(REPORT, delay)
    assert flow.corner_slacks(flow.section(REPORT, "finish report_checks -path_delay min")) == {
        "fast": pytest.approx(0.15), "slow": pytest.approx(0.42)}


def test_violation_counts():
    assert flow.route_violations(CASES / "route.json") == 0
    assert flow.route_violations(CASES / "route_short.json") == 4
    assert flow.drc_violations(CASES / "drc.lyrdb") == 2


def test_printed_figures(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 24515.59", "hold_slack_ns = 0.15", "violations = 2"]


# BROKEN REPORTS
def test_missing_file_fails(tmp_path, capsys):
    (work_folder(tmp_path) / "logs" / flow.STAGE / "5_2_route.json").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path / "6_drc.lyrdb")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(REPORT.replace("0.15   slack", "0.1S   slack"), "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(REPORT.replace("Corner: slow\n", ""), "max")
    route = tmp_path / "route.json"
    route.write_text((CASES / "route.json").read_text().replace('errors": 0', 'errors": "0x"'))
    with pytest.raises(flow.FlowError):
        flow.route_violations(route)
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / "finish.rpt")


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(REPORT.replace("-path_delay min", "-path_delay minimum"), "min")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(REPORT.replace("Startpoint:", "Start point:"), "max")
