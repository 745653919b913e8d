import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402
from flow import FlowReportError, TimingPath, judge, parse_paths, route_violations, sections, timing, worst  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT = (CASES / "6_finish.rpt").read_text()
METRICS = json.loads((CASES / "6_report.json").read_text())
ROUTE_LOG = (CASES / "5_2_route.log").read_text()
DRC = (CASES / "5_route_drc.rpt").read_text()


def slack_line(report, old, new):
    assert old in report
    return report.replace(old, new)


# timing

def test_a_known_report_gives_its_worst_paths():
    (setup, setup_path), (hold, hold_path) = timing(REPORT, METRICS)
    assert setup == pytest.approx(2.90431)
    assert (setup_path.start, setup_path.end, setup_path.corner) == ("reg_addr[1]", "reg_rdata[2]", "slow")
    assert hold == pytest.approx(0.129512)
    assert (hold_path.start, hold_path.end, hold_path.group) == ("sync.meta", "sync.q", "div_clk")


def test_worst_is_the_least_slack_in_either_order():
    low = TimingPath(-0.12, "a", "b", "slow", "ref_clk")
    high = TimingPath(0.40, "c", "d", "fast", "div_clk")
    assert worst([low, high]) is low
    assert worst([high, low]) is low


def test_the_worst_hold_path_is_found_wherever_it_stands():
    swapped = REPORT.replace("0.13   slack (MET)", "0.31   slack (MET)").replace("0.28   slack (MET)", "0.11   slack (MET)")
    metrics = dict(METRICS, **{"finish__timing__hold__ws": 0.1104})
    (_, _), (hold, path) = timing(swapped, metrics)
    assert hold == pytest.approx(0.1104)
    assert path.end == "regs.clear"


def test_a_negative_slack_is_kept_negative():
    report = slack_line(REPORT, "2.90   slack (MET)", "-2.90   slack (VIOLATED)")
    metrics = dict(METRICS, **{"finish__timing__setup__ws": -2.90431})
    (setup, path), _ = timing(report, metrics)
    assert setup == pytest.approx(-2.90431)
    assert path.end == "reg_rdata[2]"


def test_a_missing_section_fails():
    report = REPORT.replace("finish report_checks -path_delay min", "finish report_checks -path_delay minimum")
    with pytest.raises(FlowReportError, match="no section"):
        timing(report, METRICS)


def test_a_garbled_slack_line_fails():
    with pytest.raises(FlowReportError, match="garbled"):
        timing(slack_line(REPORT, "6.42   slack (MET)", "6.42   slack (MET"), METRICS)
    with pytest.raises(FlowReportError, match="garbled"):
        timing(slack_line(REPORT, "0.28   slack (MET)", "0,28   slack (MET)"), METRICS)


def test_a_slack_that_contradicts_its_verdict_fails():
    with pytest.raises(FlowReportError, match="contradicts"):
        timing(slack_line(REPORT, "0.13   slack (MET)", "-0.13   slack (MET)"), METRICS)


def test_a_path_without_its_slack_line_fails():
    report = REPORT.replace("           0.13   slack (MET)\n", "")
    with pytest.raises(FlowReportError, match="no slack line"):
        timing(report, METRICS)


def test_a_section_without_paths_fails():
    with pytest.raises(FlowReportError, match="no path"):
        parse_paths("No paths found.\n", "finish report_checks -path_delay min")


def test_a_repeated_section_fails():
    with pytest.raises(FlowReportError, match="twice"):
        sections(REPORT + REPORT)


def test_metrics_that_disagree_with_the_report_fail():
    with pytest.raises(FlowReportError, match="disagrees"):
        timing(REPORT, dict(METRICS, **{"finish__timing__setup__ws": 1.45}))
    with pytest.raises(FlowReportError, match="disagrees"):
        timing(REPORT, dict(METRICS, **{"finish__timing__hold__ws": -0.13}))


def test_missing_or_garbled_metrics_fail():
    for value in (None, "0.13", True):
        metrics = dict(METRICS, **{"finish__timing__hold__ws": value})
        with pytest.raises(FlowReportError, match="no number"):
            timing(REPORT, metrics)


# routing

def test_the_last_count_and_the_markers_give_the_violations():
    assert route_violations(ROUTE_LOG, DRC) == 2
    assert route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


def test_violations_take_the_larger_of_count_and_markers_in_either_order():
    assert route_violations(ROUTE_LOG.replace("= 2.", "= 0."), DRC) == 2
    assert route_violations(ROUTE_LOG.replace("= 2.", "= 5."), DRC) == 5


def test_an_unfinished_route_fails():
    with pytest.raises(FlowReportError, match="completed"):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), DRC)


def test_a_route_log_without_counts_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowReportError, match="no count"):
        route_violations(log, DRC)


def test_a_garbled_count_fails():
    with pytest.raises(FlowReportError, match="garbled"):
        route_violations(ROUTE_LOG.replace("= 2.", "= two."), DRC)


# the whole reading

def work_folder(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder in (("6_finish.rpt", reports), ("5_route_drc.rpt", reports), ("5_2_route.log", logs),
                         ("6_report.json", logs)):
        shutil.copy(CASES / name, folder / name)
    return reports, logs


def test_judge_reads_a_whole_work_folder(tmp_path):
    work_folder(tmp_path)
    (setup, _), (hold, _), violations, size = judge(tmp_path)
    assert (setup, hold, violations) == (pytest.approx(2.90431), pytest.approx(0.129512), 2)
    assert size == (1200, 300, pytest.approx(10500.5))


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "5_2_route.log", "6_report.json"])
def test_any_missing_report_fails(tmp_path, name):
    reports, logs = work_folder(tmp_path)
    for folder in (reports, logs):
        (folder / name).unlink(missing_ok=True)
    with pytest.raises(FlowReportError, match="missing"):
        judge(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    _, logs = work_folder(tmp_path)
    (logs / "6_report.json").write_text('{"finish__timing__setup__ws": 2.9,')
    with pytest.raises(FlowReportError, match="not JSON"):
        judge(tmp_path)


def test_a_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo placement failed\nexit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(FlowReportError, match="exit 3"):
        flow.run_flow(tmp_path / "flow.log", tmp_path / "work")
    assert "placement failed" in (tmp_path / "flow.log").read_text()
