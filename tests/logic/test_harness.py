"""Lock measures of the logic bench"""

import math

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
