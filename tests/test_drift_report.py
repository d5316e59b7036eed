"""Drift report on runs with a known answer"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift_report  # noqa: E402
from drift_report import DriftError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drift"

# The known case is f = (640 - 40 code) MHz at mid-supply, 0.75 of that at 0.5 V and 1.1 at 1.2 V,
# times 1.1, 1.0 and 0.9 at -40, 27 and 105 C and times 0.955 and 1.045 at 1.71 and 1.89 V.


@pytest.fixture(scope="module")
def known():
    print("reading the known case")
    return drift_report.read_corner(CASES / "known")


def row(rows, ratio, temp_cal, vdd_cal):
    found = [r for r in rows if (r["ratio"], r["temp_cal"], r["vdd_cal"]) == (ratio, temp_cal, vdd_cal)]
    assert len(found) == 1
    return found[0]


def copy_known(tmp_path):
    folder = tmp_path / "corner"
    shutil.copytree(CASES / "known", folder)
    return folder, folder / "spec" / "drift" / "tt_1v80_27C_temp_27.0_vdd_1.89" / "run.log"


# Search

def test_window_count_is_target_at_the_ratio():
    print("counting 400 MHz at ratio 8 and 600 MHz at ratio 12 over four windows")
    assert drift_report.window_count(400, 8) == 128
    assert drift_report.window_count(600, 12) == 128
    assert drift_report.window_count(412.6, 8) == 132
    assert drift_report.window_count(600, 8) == 192
    assert drift_report.window_count(1100, 8) == 352


@pytest.mark.parametrize("totals, band", [
    ([240, 224, 208, 192, 176, 160, 144, 136], 7),
    ([120, 112, 104, 96, 88, 80, 72, 64], 0),
    ([160, 152, 140, 132, 124, 116, 108, 100], 3),
    ([160, 152, 144, 132, 116, 112, 104, 96], 3),
])
def test_search_follows_the_logic(totals, band):
    print(f"searching totals {totals}")
    assert drift_report.logic_search(totals) == band


def test_search_breaks_a_near_tie_towards_the_fast_band():
    print("searching with band 4 two counts fast and band 5 two counts slow")
    assert drift_report.logic_search([240, 224, 208, 192, 130, 126, 120, 110]) == 4
    print("and with band 4 six counts fast against band 5 one count slow")
    assert drift_report.logic_search([240, 224, 208, 192, 134, 127, 120, 110]) == 5


def test_search_keeps_the_first_of_equal_scores():
    print("searching with equal scores in bands 6 and 7")
    assert drift_report.logic_search([256, 240, 224, 208, 160, 152, 136, 120]) == 6


# Spans

def test_bands_and_spans_of_the_known_case(known):
    rows = drift_report.calibrations(known)
    print("checking every calibration of the known case")
    expected = {
        (8, -40.0, 1.71): (6, 64.496, 104.496, 64.496, 104.496),
        (8, -40.0, 1.89): (7, 53.049, 93.049, -11.657, 28.343),
        (8, 105.0, 1.71): (4, None, 145.0, -15.387, 120.387),
        (12, -40.0, 1.71): (1, 64.496, 104.496, 64.496, 104.496),
        (12, -40.0, 1.89): (3, 24.467, 64.467, -38.913, 1.087),
    }
    for key, (band, fixed_at, fixed_span, moving_at, moving_span) in expected.items():
        found = row(rows, *key)
        assert found["band"] == band, key
        assert found["fixed"][2] == pytest.approx(fixed_span, abs=1e-3), key
        assert found["moving"][2] == pytest.approx(moving_span, abs=1e-3), key
        if fixed_at is None:
            assert found["fixed"][0] is None
        else:
            assert found["fixed"][0] == pytest.approx(fixed_at, abs=1e-3), key
        assert found["moving"][0] == pytest.approx(moving_at, abs=1e-3), key


def test_edges_and_worst_supply_in_both_orders(known):
    rows = drift_report.calibrations(known)
    print("checking the edge reached and the supply that sets it")

    # Warming from -40 C the top edge falls, and the low supply reaches it first
    warming = row(rows, 8, -40.0, 1.71)
    assert warming["moving"][1] == "1.2 V"
    assert warming["moving"][0] == pytest.approx(warming["fixed"][0])

    # Cooling from 105 C the bottom edge rises, and the high supply reaches it first
    cooling = row(rows, 8, 105.0, 1.71)
    assert cooling["fixed"] == (None, None, 145.0)
    assert cooling["moving"][1] == "0.5 V"

    # The least span of the two calibration supplies, whichever comes first
    group = [r for r in rows if r["ratio"] == 8 and r["temp_cal"] == -40.0]
    assert drift_report.worst_row(group, "fixed")["vdd_cal"] == 1.89
    group = [r for r in rows if r["ratio"] == 8 and r["temp_cal"] == 105.0]
    assert drift_report.worst_row(group, "moving")["vdd_cal"] == 1.71


def test_margin_at_calibration(known):
    rows = drift_report.calibrations(known)
    print("checking the margin at calibration")
    inside, edge = row(rows, 12, 105.0, 1.71)["at_cal"]
    assert edge == "1.2 V"
    assert inside == pytest.approx(704 * 0.9 * 0.955 - 600, abs=1e-3)


# Drift and supply

def test_drift_at_fixed_band_and_vctrl(known):
    print("checking the drift of code 3 at mid-supply and 1.71 V")
    slope, ppm, bow = drift_report.drift(known)[(1.71, 3, "mid")]
    assert slope == pytest.approx(-0.684966, abs=1e-5)
    assert ppm == pytest.approx(-1379.31, abs=0.05)
    assert bow == pytest.approx(-0.7586, abs=1e-3)


def test_supply_sensitivity(known):
    print("checking the supply sensitivity at 27 C")
    assert drift_report.supply(known)[(27.0, 3, "mid")] == pytest.approx(50.0, abs=1e-6)
    assert drift_report.supply(known)[(-40.0, 0, "0.5")] == pytest.approx(50.0, abs=1e-6)


# Reports

def test_main_writes_both_reports(tmp_path):
    print("writing the report and the datasheet text of the known case")
    output, text = tmp_path / "drift.md", tmp_path / "drift.rst"
    assert drift_report.main([str(CASES / "known"), "--output", str(output), "--rst", str(text)]) == 0
    report = output.read_text()
    assert "| tt_1v80_27C | 400 | -40 | 1.71 | 6 | +62.2 to 1.2 V | 104 C, to 64 C at 1.2 V |" in report
    datasheet = text.read_text()
    assert ".. list-table::" in datasheet
    assert "93 C, to 53 C (1.2 V)" in datasheet
    assert "-1379 ppm/C" in datasheet


# Inputs that must fail

def test_missing_run_fails(capsys):
    print("reading a sweep without its 105 C, 1.89 V run")
    with pytest.raises(DriftError, match="no run at 105 C, 1.89 V"):
        drift_report.read_corner(CASES / "missing_run")
    assert drift_report.main([str(CASES / "missing_run")]) == 1
    assert "no run at" in capsys.readouterr().err


def test_garbled_line_fails():
    print("reading a sweep with a garbled frequency")
    with pytest.raises(DriftError, match="not a number"):
        drift_report.read_corner(CASES / "garbled")
    assert drift_report.main([str(CASES / "garbled")]) == 1


def test_line_without_its_fields_fails(tmp_path):
    print("reading a point line cut short")
    folder, log = copy_known(tmp_path)
    log.write_text(log.read_text().replace("f_mhz 413.82 cycles 6 steps 60", "f_mhz 413.82"))
    with pytest.raises(DriftError, match="garbled line"):
        drift_report.read_corner(folder)


def test_stopped_ring_fails(tmp_path):
    print("reading a point whose ring did not run")
    folder, log = copy_known(tmp_path)
    log.write_text(log.read_text().replace("f_mhz 413.82 cycles 6 steps 60", "f_mhz none"))
    with pytest.raises(DriftError, match="did not run"):
        drift_report.read_corner(folder)


def test_unfinished_run_fails(tmp_path):
    print("reading a run cut off before its last line")
    folder, log = copy_known(tmp_path)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("points")))
    with pytest.raises(DriftError, match="did not finish"):
        drift_report.read_corner(folder)


def test_missing_point_fails(tmp_path):
    print("reading a run with one point left out")
    folder, log = copy_known(tmp_path)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "f_mhz 413.82" not in line))
    with pytest.raises(DriftError, match="23 points, not 24"):
        drift_report.read_corner(folder)


def test_coarse_time_step_fails(tmp_path):
    print("reading a point run with too few steps a cycle")
    folder, log = copy_known(tmp_path)
    log.write_text(log.read_text().replace("f_mhz 413.82 cycles 6 steps 60", "f_mhz 413.82 cycles 6 steps 25"))
    with pytest.raises(DriftError, match="25 steps a cycle"):
        drift_report.read_corner(folder)


def test_empty_folder_fails(tmp_path):
    print("reading a folder without runs")
    with pytest.raises(DriftError, match="no run folder"):
        drift_report.read_corner(tmp_path)
