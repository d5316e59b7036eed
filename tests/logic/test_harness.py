"""Lock measures of the logic bench"""

import json
import math
from pathlib import Path

import pytest

from harness import LOCK_MEAN_PERIODS, BenchError, Loop, load_parameter_sets

PARAMS = load_parameter_sets()


@pytest.fixture
def loop():
    return Loop(None, "tt_1v80_27C", PARAMS, name="measure")


def ramp(ratio, ppm, periods=LOCK_MEAN_PERIODS + 1):
    """Edge phases of a ring running ppm off N times the reference."""
    return [(ratio, index * ratio * ppm * 1e-6) for index in range(periods)]


def test_mean_frequency_reads_a_known_offset(loop):
    print("ring 3 ppm fast and 3 ppm slow at ratio 12, 1.5 ppm at ratio 8")
    loop.phases = ramp(12, 3.0)
    assert loop.mean_frequency_ppm() == pytest.approx(3.0, rel=1e-9)
    loop.phases = ramp(12, -3.0)
    assert loop.mean_frequency_ppm() == pytest.approx(3.0, rel=1e-9)
    loop.phases = ramp(8, 1.5)
    assert loop.mean_frequency_ppm() == pytest.approx(1.5, rel=1e-9)


def test_mean_frequency_fails_without_a_whole_window(loop):
    print("short history, a stopped ring and a ratio change must read unknown")
    loop.phases = ramp(12, 0.0, LOCK_MEAN_PERIODS)
    assert math.isinf(loop.mean_frequency_ppm())
    loop.phases = ramp(12, 0.0)
    loop.phases[5] = None
    assert math.isinf(loop.mean_frequency_ppm())
    loop.phases = ramp(12, 0.0)
    loop.phases[-1] = (8, 0.0)
    assert math.isinf(loop.mean_frequency_ppm())


def test_window_follows_the_lock_detector(loop):
    print("lag at the lock point, a quarter period off, and unknown")
    loop.controls = {"ratio12": 1}
    loop.out = {"lock_error_s": 0.0, "phase_error_s": 0.0}
    assert loop.in_window()
    loop.out = {"lock_error_s": 0.25 / 600e6, "phase_error_s": 0.0}
    assert not loop.in_window()
    loop.out = {"lock_error_s": math.nan, "phase_error_s": math.nan}
    assert not loop.in_window()


def test_parameter_folder_must_hold_every_corner(tmp_path):
    print("an empty parameter folder must fail")
    with pytest.raises(BenchError):
        load_parameter_sets(tmp_path)


def test_fll_current_follows_the_logic_code(loop):
    print("code 0 and code 3 at both ratios, the plant's pump current each time")
    currents = {ratio: loop.plant.params[ratio]["fll"]["icp_codes_a"] for ratio in (8, 12)}
    for code in (3, 0):
        loop.set_fll_current(code)
        for ratio in (8, 12):
            assert loop.plant.params[ratio]["fll"]["icp_a"] == currents[ratio][code]
    assert currents[12][3] > 3 * currents[12][0]
    other = Loop(None, "tt_1v80_27C", PARAMS, name="other")
    loop.set_fll_current(3)
    assert other.plant.params[12]["fll"]["icp_a"] == PARAMS["tt_1v80_27C"][12]["fll"]["icp_a"]


def test_fll_code_must_be_the_tables(loop):
    print("the table's code passes, another code in the same band fails, a band change waits")
    band = 3
    right = loop.fcodes[12][band]
    controls = {"band": band, "ratio12": 1, "fcode": right}
    loop.check_fcode(controls, dict(controls))
    assert not loop.problems
    loop.check_fcode(dict(controls, fcode=(right + 1) % 4), {"band": band + 1, "ratio12": 1})
    assert not loop.problems
    loop.check_fcode(dict(controls, fcode=(right + 1) % 4), dict(controls))
    assert loop.problems and "the table gives" in loop.problems[0]


def test_parameter_files_need_the_fll_code_currents(tmp_path):
    print("a parameter set without fll.icp_codes_a must fail")
    for path in (Path(__file__).parent / "params").glob("*.json"):
        params = json.loads(path.read_text())
        if path.name.startswith("tt_1v80_27C_ratio12"):
            del params["fll"]["icp_codes_a"]
        (tmp_path / path.name).write_text(json.dumps(params))
    with pytest.raises(BenchError, match="icp_codes_a is missing"):
        load_parameter_sets(tmp_path)
