import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sequencer_flow  # noqa: E402
from sequencer_flow import ReportError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
TOOL = Path(__file__).parent.parent / "tools" / "sequencer_flow.py"


def case(name):
    return (CASES / name).read_text()


def timing_text(corner, setup, hold, unrouted=0):
    text = case(f"timing_{corner}.rpt")
    text = text.replace("worst slack max 1999.514", f"worst slack max {setup}")
    text = text.replace("worst slack max 1999.800", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.346", f"worst slack min {hold}")
    text = text.replace("worst slack min 0.115", f"worst slack min {hold}")
    return text.replace("unrouted nets 0", f"unrouted nets {unrouted}")


def work_dir(root, slow=(1999.514, 0.346), fast=(1999.800, 0.115), drc="route_drc.rpt",
             metrics="route_metrics.json", lyrdb="drc.lyrdb"):
    reports = root / "reports" / sequencer_flow.DESIGN_PATH
    logs = root / "logs" / sequencer_flow.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / lyrdb, reports / "6_drc.lyrdb")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    (root / "timing_slow.rpt").write_text(timing_text("slow", *slow))
    (root / "timing_fast.rpt").write_text(timing_text("fast", *fast))
    return root


# detailed route markers

def test_route_drc_counts_markers():
    assert sequencer_flow.route_drc_markers(case("route_drc.rpt")) == 3


def test_route_drc_empty_report_is_clean():
    assert sequencer_flow.route_drc_markers("") == 0


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "route_drc_cut.rpt"])
def test_route_drc_garbled_fails(name):
    with pytest.raises(ReportError):
        sequencer_flow.route_drc_markers(case(name))


def test_route_metrics_counts():
    assert sequencer_flow.route_metrics(case("route_metrics.json")) == {
        "route_drc": 3, "antenna_nets": 1, "antenna_pins": 2}


@pytest.mark.parametrize("text", [case("route_metrics_no_antenna.json"), "{", "[]",
                                  '{"detailedroute__route__drc_errors": "0", '
                                  '"detailedroute__antenna__violating__nets": 0, '
                                  '"detailedroute__antenna__violating__pins": 0}'])
def test_route_metrics_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        sequencer_flow.route_metrics(text)


# KLayout deck

def test_klayout_splits_rules_from_chip_density():
    assert sequencer_flow.klayout_markers(case("drc.lyrdb")) == (3, 2)


def test_klayout_clean():
    assert sequencer_flow.klayout_markers(case("drc_clean.lyrdb")) == (0, 0)


@pytest.mark.parametrize("name", ["drc_cut.lyrdb", "drc_unknown.lyrdb", "route_drc.rpt"])
def test_klayout_garbled_fails(name):
    with pytest.raises(ReportError):
        sequencer_flow.klayout_markers(case(name))


# timing

def test_timing_reads_slack():
    assert sequencer_flow.timing(case("timing_fast.rpt"), "fast") == (1999.8, 0.115, 0)


def test_timing_reads_negative_slack():
    assert sequencer_flow.timing(timing_text("slow", -0.25, -1.5, 2), "slow") == (-0.25, -1.5, 2)


@pytest.mark.parametrize("text", [
    timing_text("slow", "INF", 0.3),
    timing_text("slow", 1.0, "nan"),
    timing_text("slow", 1.0, "0.3ns"),
    timing_text("slow", 1.0, 0.3, "-1"),
    case("timing_slow.rpt").replace("worst slack min 0.346\n", ""),
    case("timing_slow.rpt") + "worst slack max 5.0\n",
    "",
])
def test_timing_garbled_fails(text):
    with pytest.raises(ReportError):
        sequencer_flow.timing(text, "slow")


def test_timing_wrong_corner_fails():
    with pytest.raises(ReportError):
        sequencer_flow.timing(case("timing_fast.rpt"), "slow")


# figures

def test_figures_sum_violations(tmp_path):
    result = sequencer_flow.figures(work_dir(tmp_path))
    assert result["route_drc"] == 3
    assert result["klayout_drc"] == 3
    assert result["chip_density_markers"] == 2
    assert result["violations"] == 3 + 1 + 2 + 3 + 0


def test_figures_clean(tmp_path):
    root = work_dir(tmp_path, metrics="route_metrics_clean.json", lyrdb="drc_clean.lyrdb")
    (root / "reports" / sequencer_flow.DESIGN_PATH / "5_route_drc.rpt").write_text("")
    assert sequencer_flow.figures(root)["violations"] == 0


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.4), (2.5, 0.1), 1.5, 0.1),
    ((2.5, 0.1), (1.5, 0.4), 1.5, 0.1),
    ((-0.2, 0.3), (0.7, -0.05), -0.2, -0.05),
])
def test_figures_pick_worst_corner(tmp_path, slow, fast, setup, hold):
    result = sequencer_flow.figures(work_dir(tmp_path, slow=slow, fast=fast))
    assert result["setup_slack_ns"] == setup
    assert result["hold_slack_ns"] == hold
    assert result["setup_slack_slow_ns"] == slow[0]
    assert result["hold_slack_fast_ns"] == fast[1]


def test_figures_marker_count_disagrees_with_metrics(tmp_path):
    root = work_dir(tmp_path, metrics="route_metrics_clean.json")
    with pytest.raises(ReportError):
        sequencer_flow.figures(root)


@pytest.mark.parametrize("missing", ["timing_fast.rpt", "reports", "logs"])
def test_figures_missing_report_fails(tmp_path, missing):
    root = work_dir(tmp_path)
    target = root / missing
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    with pytest.raises(ReportError):
        sequencer_flow.figures(root)


def test_tool_exits_non_zero_without_reports(tmp_path):
    status = subprocess.run([sys.executable, str(TOOL), "--no-run", "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert status.returncode != 0
    assert "missing report" in status.stderr


def test_tool_prints_figures(tmp_path):
    status = subprocess.run([sys.executable, str(TOOL), "--no-run", "--work", str(work_dir(tmp_path))],
                            capture_output=True, text=True, check=True)
    lines = status.stdout.splitlines()
    assert "violations = 9" in lines
    assert "setup_slack_ns = 1999.514" in lines
    assert "hold_slack_ns = 0.115" in lines
