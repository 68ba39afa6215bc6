import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402
from report import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, drc="flow_drc_dirty.rpt", log="flow_route_dirty.log",
                slow="flow_slack_slow.rpt", fast="flow_slack_fast.rpt"):
    tail = Path(report.PLATFORM) / report.DESIGN / report.VARIANT
    reports = tmp_path / "reports" / tail
    logs = tmp_path / "logs" / tail
    timing = tmp_path / "timing"
    for folder in (reports, logs, timing):
        folder.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_drc_klayout.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / log, logs / "5_2_route.log")
    shutil.copy(CASES / slow, timing / "slow.rpt")
    shutil.copy(CASES / fast, timing / "fast.rpt")
    return tmp_path


# Slack

def test_slack_known_answer():
    assert report.worst_slacks(case("flow_slack_slow.rpt")) == (4.3915, 0.1215)


def test_negative_slack_stays_negative():
    assert report.worst_slacks(case("flow_slack_negative.rpt")) == (-0.25, -0.04)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    slacks = {"slow": (1.0, 0.3), "fast": (2.0, 0.1)}
    worst = report.worst_over_corners({corner: slacks[corner] for corner in order})
    assert worst == {"setup": (1.0, "slow"), "hold": (0.1, "fast")}


@pytest.mark.parametrize("order", [("slow", "negative"), ("negative", "slow")])
def test_negative_corner_wins_in_either_order(order):
    files = {"slow": "flow_slack_slow.rpt", "negative": "flow_slack_negative.rpt"}
    slacks = {corner: report.worst_slacks(case(files[corner])) for corner in order}
    worst = report.worst_over_corners(slacks)
    assert worst == {"setup": (-0.25, "negative"), "hold": (-0.04, "negative")}


@pytest.mark.parametrize("name", [
    "flow_slack_garbled.rpt", "flow_slack_no_hold.rpt", "flow_slack_unconstrained.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(ReportError):
        report.worst_slacks(case(name))


def test_repeated_slack_line_fails():
    with pytest.raises(ReportError):
        report.worst_slacks(case("flow_slack_slow.rpt") + case("flow_slack_fast.rpt"))


def test_no_corner_fails():
    with pytest.raises(ReportError):
        report.worst_over_corners({})


# Violations

def test_router_markers_known_answer():
    assert report.routing_violations(case("flow_drc_dirty.rpt"), case("flow_route_dirty.log")) == 3


def test_clean_router_report():
    assert report.routing_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_router_report_against_log_fails():
    with pytest.raises(ReportError):
        report.routing_violations(case("flow_drc_clean.rpt"), case("flow_route_dirty.log"))


def test_garbled_router_report_fails():
    with pytest.raises(ReportError):
        report.router_markers(case("flow_drc_garbled.rpt"))


def test_antenna_count_is_the_last():
    assert report.antenna_violations(case("flow_route_clean.log")) == 0
    assert report.antenna_violations(case("flow_route_dirty.log")) == 2


def test_router_log_without_counts_fails():
    with pytest.raises(ReportError):
        report.router_log_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ReportError):
        report.antenna_violations(case("flow_drc_dirty.rpt"))


def test_electrical_known_answer():
    assert report.electrical_violations(case("flow_finish.rpt")) == 3


def test_electrical_section_missing_fails():
    text = case("flow_finish.rpt").replace("max cap violation count 2", "")
    with pytest.raises(ReportError):
        report.electrical_violations(text)


def test_klayout_known_answer():
    assert report.klayout_markers(case("flow_drc_klayout.lyrdb")) == 2


def test_cut_klayout_database_fails():
    with pytest.raises(ReportError):
        report.klayout_markers(case("flow_drc_klayout_cut.lyrdb"))


# Work folder

def test_figures_printed(tmp_path, capsys):
    assert report.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    # 3 router markers, 2 antenna nets, 3 electrical and 2 KLayout markers
    assert "violations = 10" in lines
    assert "setup_slack_ns = 4.3915" in lines
    assert "hold_slack_ns = 0.1215" in lines


def test_negative_corner_printed(tmp_path, capsys):
    work = work_folder(tmp_path, fast="flow_slack_negative.rpt")
    assert report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.2500" in lines
    assert "hold_slack_ns = -0.0400" in lines


def test_missing_report_fails(tmp_path, capsys):
    work = work_folder(tmp_path)
    (work / "timing" / "fast.rpt").unlink()
    assert report.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert "fast.rpt" in captured.err
    assert "slack_ns" not in captured.out


def test_missing_file_raises(tmp_path):
    with pytest.raises(ReportError):
        report.read_report(tmp_path / "5_route_drc.rpt")
