"""Flow report tests."""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flow.report import ReportError, main, read_figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
RUN = Path("sky130hd") / "pll_ctrl" / "base"


@pytest.fixture
def run(tmp_path):
    """A copy of the hand-made run, to change one file at a time."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def figures_of(folder):
    return read_figures(folder / "logs", folder / "reports", folder / "results")[0]


def set_metrics(folder, **values):
    path = folder / "logs" / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


# known answers

def test_figures_of_the_hand_made_run(run):
    figures = figures_of(run)
    assert figures["setup_slack_ns"] == pytest.approx(1.8978)
    assert figures["hold_slack_ns"] == pytest.approx(0.0778)
    assert figures["route_violations"] == 9
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["core_area_um2"] == pytest.approx(22093.7)
    assert figures["power_mw"] == pytest.approx(1.01)


def test_worst_corner_picked_in_either_order(run):
    shutil.copy(CASES / "corners_fast_worse.rpt", run / "reports" / "6_corners.rpt")
    set_metrics(run, finish__timing__setup__ws=-0.3512, finish__timing__hold__ws=0.042)
    figures = figures_of(run)
    assert figures["setup_slack_ns"] == pytest.approx(-0.3512)
    assert figures["hold_slack_ns"] == pytest.approx(0.042)


def test_smallest_derate_side_is_taken(run):
    shutil.copy(CASES / "derate_split.sdc", run / "results" / "6_1_fill.sdc")
    assert figures_of(run)["derate_pct"] == pytest.approx(3.0)


def test_main_prints_each_figure(run, tmp_path, capsys):
    work = tmp_path / "work"
    for kind in ("logs", "reports", "results"):
        shutil.copytree(run / kind, work / kind / RUN)
    assert main(["--work", str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 1.8978" in lines
    assert "hold_slack_ns = 0.0778" in lines
    assert "route_violations = 9" in lines
    assert "derate_pct = 5.00" in lines
    assert "core_area_um2 = 22093.7" in lines
    assert "power_mw = 1.010" in lines


# reports that must stop the figures

def test_missing_report_fails(run):
    (run / "reports" / "6_corners.rpt").unlink()
    with pytest.raises(ReportError, match="6_corners.rpt: can't be read"):
        figures_of(run)


def test_missing_work_folder_exits_non_zero(tmp_path, capsys):
    assert main(["--work", str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "can't be read" in captured.err


def test_garbled_slack_fails(run):
    shutil.copy(CASES / "corners_garbled.rpt", run / "reports" / "6_corners.rpt")
    with pytest.raises(ReportError, match="unparsed line: 'worst slack min 0.25x4 ns'"):
        figures_of(run)


def test_missing_corner_fails(run):
    shutil.copy(CASES / "corners_slow_only.rpt", run / "reports" / "6_corners.rpt")
    with pytest.raises(ReportError, match="no max slack at corner fast"):
        figures_of(run)


def test_corners_disagreeing_with_metrics_fail(run):
    set_metrics(run, finish__timing__hold__ws=0.5)
    with pytest.raises(ReportError, match="finish__timing__hold__ws"):
        figures_of(run)


def test_garbled_power_fails(run):
    shutil.copy(CASES / "power_garbled.rpt", run / "reports" / "6_finish.rpt")
    with pytest.raises(ReportError, match="unparsed power total at corner slow"):
        figures_of(run)


def test_one_sided_derate_fails(run):
    shutil.copy(CASES / "derate_late_only.sdc", run / "results" / "6_1_fill.sdc")
    with pytest.raises(ReportError, match="no early derate"):
        figures_of(run)


def test_missing_route_metric_fails(run):
    path = run / "logs" / "5_2_route.json"
    metrics = json.loads(path.read_text())
    del metrics["detailedroute__route__drc_errors"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(ReportError, match="no metric detailedroute__route__drc_errors"):
        figures_of(run)


def test_garbled_drc_count_fails(run):
    (run / "reports" / "6_drc_count.rpt").write_text("four\n")
    with pytest.raises(ReportError, match="unparsed DRC count"):
        figures_of(run)
