"""Detector and spur measurement tests"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pll import detector
from pll.detector import DetectorError

PERIOD = 1 / 600e6
CASES = Path(__file__).parent / "cases" / "detector"


# Charge a period

def test_charge_per_period_of_known_pulses():
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time % 20e-9 > 2e-9) & (time % 20e-9 < 4e-9), 3e-6, 0.0)
    current = np.where(time > 20e-9, -current, current)
    charges = detector.charge_per_period(time, current, [1e-9, 21e-9, 39e-9])
    assert charges == pytest.approx([6e-15, -6e-15], rel=2e-3)


def test_charge_per_period_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(DetectorError, match="outside"):
        detector.charge_per_period(time, np.zeros(11), [0.0, 2e-9])
    with pytest.raises(DetectorError, match="against"):
        detector.charge_per_period(time, np.zeros(10), [0.0, 0.5e-9])
    with pytest.raises(DetectorError, match="not finite"):
        detector.charge_per_period(time, np.full(11, np.nan), [0.0, 0.5e-9])
    with pytest.raises(DetectorError, match="do not increase"):
        detector.charge_per_period(time, np.zeros(11), [0.5e-9, 0.2e-9])


def test_sample_lags_sign_and_wrap():
    ring = np.arange(20) * PERIOD + 0.3e-9
    reference = np.array([0.3e-9 + 5 * PERIOD - 40e-12, 0.3e-9 + 9 * PERIOD + 60e-12])
    lags = detector.sample_lags(reference, ring, PERIOD)
    assert lags == pytest.approx([40e-12, -60e-12], abs=1e-15)


def test_sample_lags_marks_edges_outside_the_ring():
    ring = np.arange(5) * PERIOD + 1e-9
    lags = detector.sample_lags([0.0, 1e-9 + 2 * PERIOD], ring, PERIOD)
    assert math.isnan(lags[0]) and lags[1] == pytest.approx(0.0, abs=1e-15)


# Lock point

def line(lags, zero=-23e-12, gain=0.092e-3):
    """Charge (C) of a detector whose charge rises gain C/s through zero at zero."""
    return gain * (np.asarray(lags) - zero)


def test_lock_zero_of_a_line_in_any_order():
    lags = np.array([25, -25, 75, -75, 125, -125]) * 1e-12
    zero, slope = detector.lock_zero(lags, line(lags), 110e-12)
    assert zero == pytest.approx(-23e-12, abs=1e-15)
    assert slope == pytest.approx(0.092e-3, rel=1e-9)


def test_lock_zero_ignores_the_falling_crossing():
    # a sine over one period has one rising and one falling zero
    lags = np.linspace(-PERIOD / 2, PERIOD / 2, 24, endpoint=False)
    charges = 20e-15 * np.sin(2 * np.pi * (lags - 30e-12) / PERIOD)
    zero, slope = detector.lock_zero(lags, charges, 60e-12)
    assert zero == pytest.approx(30e-12, abs=3e-12)
    assert slope > 0


def test_lock_zero_needs_a_rising_zero():
    lags = np.array([-50, 0, 50]) * 1e-12
    with pytest.raises(DetectorError, match="never rises"):
        detector.lock_zero(lags, -line(lags), 110e-12)
    with pytest.raises(DetectorError, match="never rises"):
        detector.lock_zero(lags, line(lags) + 1e-14, 110e-12)
    with pytest.raises(DetectorError, match="against"):
        detector.lock_zero(lags, line(lags)[:2], 110e-12)


def test_zero_estimate_from_one_side():
    lags = np.array([60, 90, 120]) * 1e-12
    assert detector.zero_estimate(lags, line(lags), PERIOD) == pytest.approx(-23e-12, abs=1e-15)
    lags = -lags
    assert detector.zero_estimate(lags, line(lags), PERIOD) == pytest.approx(-23e-12, abs=1e-15)


def test_zero_estimate_steps_off_a_flat_top():
    lags = np.array([300, 350, 400]) * 1e-12
    estimate = detector.zero_estimate(lags, np.full(3, 20e-15), PERIOD)
    assert estimate < 300e-12
    estimate = detector.zero_estimate(lags, np.full(3, -20e-15), PERIOD)
    assert detector.wrap(estimate - 400e-12, PERIOD) > 0


def test_rising_bracket_between_the_far_sweeps():
    # the samples of a search that stepped over the zero at +80 ps from both sides
    lags = np.array([-171.3, -100.2, -49.2, 0.5, 98.0, 112.1, 170.5, 261.4]) * 1e-12
    charges = np.array([-16.7, -15.1, -12.8, -10.3, 3.3, 5.8, 9.7, 6.6]) * 1e-15
    zero = detector.rising_bracket(lags, charges, PERIOD, 236e-12)
    assert zero == pytest.approx((0.5 + 10.3 * 97.5 / 13.6) * 1e-12, abs=1e-15)
    order = np.arange(lags.size)[::-1]
    assert detector.rising_bracket(lags[order], charges[order], PERIOD, 0.0) == pytest.approx(zero)
    assert detector.rising_bracket(lags, np.abs(charges), PERIOD, 0.0) is None
    assert detector.rising_bracket(lags, -charges, PERIOD, 0.0) == pytest.approx(
        (261.4 + 6.6 * (PERIOD * 1e12 - 432.7) / 23.3) * 1e-12, abs=1e-15)
    with pytest.raises(DetectorError, match="against"):
        detector.rising_bracket(lags, charges[:3], PERIOD, 0.0)


def test_rising_bracket_picks_the_zero_nearest_around():
    lags, charges = sine_characteristic()
    charges = SWING * np.sin(4 * np.pi * (lags - STATIC_ZERO) / PERIOD)
    near = detector.rising_bracket(lags, charges, PERIOD, 0.0)
    far = detector.rising_bracket(lags, charges, PERIOD, PERIOD / 2)
    assert near == pytest.approx(STATIC_ZERO, abs=1e-12)
    assert detector.wrap(far - STATIC_ZERO - PERIOD / 2, PERIOD) == pytest.approx(0, abs=3e-12)


def test_characteristic_sorts_and_wraps():
    lags = np.array([0.6, 0.1, -0.2, 0.3, -0.05, 0.45]) * PERIOD
    sorted_lags, charges = detector.characteristic(lags, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], PERIOD)
    assert sorted_lags == pytest.approx(np.array([-0.4, -0.2, -0.05, 0.1, 0.3, 0.45]) * PERIOD)
    assert charges == pytest.approx([1.0, 3.0, 5.0, 2.0, 4.0, 6.0])
    with pytest.raises(DetectorError, match="gap"):
        detector.characteristic([0, 1e-12, 2e-12, 3e-12], [1, 2, 3, 4], PERIOD)


# Whole-period characteristic

STATIC_ZERO = -20e-12
SWING = 20e-15
SINE_GAIN = SWING * 2 * np.pi / PERIOD


def sine_characteristic(zero=STATIC_ZERO):
    """Lags of one pass of the sweep plan and a sine's charge rising through zero at zero."""
    lags = STATIC_ZERO + detector.sweep_plan(PERIOD)[1:]
    return lags, SWING * np.sin(2 * np.pi * (lags - zero) / PERIOD)


def test_check_characteristic_passes_a_clean_curve_in_any_order():
    lags, charges = sine_characteristic()
    zero, slope = detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, SINE_GAIN)
    assert zero == pytest.approx(STATIC_ZERO, abs=0.1e-12)
    assert slope == pytest.approx(SINE_GAIN, rel=0.03)
    order = np.random.default_rng(1).permutation(lags.size)
    again = detector.check_characteristic(lags[order], charges[order], PERIOD, STATIC_ZERO,
                                          SINE_GAIN)
    assert again == pytest.approx((zero, slope))


def test_check_characteristic_fails_an_outlier_of_the_wrong_sign():
    lags, charges = sine_characteristic()
    index = int(np.argmin(np.abs(lags - (STATIC_ZERO - 75e-12))))
    charges[index] = 32e-15
    with pytest.raises(DetectorError, match="2 times rising and 2 times falling"):
        detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, SINE_GAIN)


def test_check_characteristic_fails_a_zero_off_the_static_zero():
    for shift in (50e-12, -50e-12):
        lags, charges = sine_characteristic(STATIC_ZERO + shift)
        with pytest.raises(DetectorError, match=re.escape(f"{shift * 1e12:+.1f} ps from the static zero")):
            detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, SINE_GAIN)


def test_check_characteristic_fails_a_missing_crossing():
    lags, charges = sine_characteristic()
    with pytest.raises(DetectorError, match="0 times rising and 0 times falling"):
        detector.check_characteristic(lags, charges - 1.5 * SWING, PERIOD, STATIC_ZERO,
                                      SINE_GAIN)
    with pytest.raises(DetectorError, match="0 times rising and 0 times falling"):
        detector.check_characteristic(lags, np.abs(charges) + 1e-16, PERIOD, STATIC_ZERO,
                                      SINE_GAIN)


def test_check_characteristic_fails_a_falling_lock_zero():
    lags, charges = sine_characteristic()
    with pytest.raises(DetectorError, match="833.3 ps from the static zero"):
        detector.check_characteristic(lags, -charges, PERIOD, STATIC_ZERO, SINE_GAIN)


def test_check_characteristic_fails_a_slope_off_the_static_gain():
    lags, charges = sine_characteristic()
    for factor, times in ((2.0, "0.50"), (0.5, "1.98")):
        with pytest.raises(DetectorError, match=f"{times} times the static gain"):
            detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, factor * SINE_GAIN)
    detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, 1.1 * SINE_GAIN)


def test_check_characteristic_fails_a_dip_on_the_rising_arc():
    lags, charges = sine_characteristic()
    index = int(np.argmin(np.abs(lags - (STATIC_ZERO + 250e-12))))
    charges[index] = charges[index - 1] - 5e-15
    with pytest.raises(DetectorError, match="falls by"):
        detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, SINE_GAIN)


def measured_case(name):
    case = json.loads((CASES / name).read_text())
    return (np.array(case["lag_ps"]) * 1e-12, np.array(case["charge_fc"]) * 1e-15,
            1 / (case["ratio"] * 50e6), case["static_ps"] * 1e-12, case["gain_fc_per_ps"] * 1e-3)


def test_check_characteristic_of_measured_sweeps():
    # ss_1v71_105C ratio 12: lags visited alternately, then one rising pass
    with pytest.raises(DetectorError, match="2 times rising and 2 times falling"):
        detector.check_characteristic(*measured_case("alternate_ss_ratio12.json"))
    zero, slope = detector.check_characteristic(*measured_case("rising_ss_ratio12.json"))
    assert zero == pytest.approx(17.9e-12, abs=0.5e-12)
    assert slope == pytest.approx(0.0937e-3, rel=0.01)


def test_check_characteristic_rejects_garbled_input():
    lags, charges = sine_characteristic()
    broken = charges.copy()
    broken[3] = np.nan
    with pytest.raises(DetectorError, match="not finite"):
        detector.check_characteristic(lags, broken, PERIOD, STATIC_ZERO, SINE_GAIN)
    with pytest.raises(DetectorError, match="against"):
        detector.check_characteristic(lags, charges[:-1], PERIOD, STATIC_ZERO, SINE_GAIN)
    with pytest.raises(DetectorError, match="not a list"):
        detector.check_characteristic("lags", charges, PERIOD, STATIC_ZERO, SINE_GAIN)
    with pytest.raises(DetectorError, match="positive"):
        detector.check_characteristic(lags, charges, PERIOD, STATIC_ZERO, -SINE_GAIN)
    with pytest.raises(DetectorError, match="finite number"):
        detector.check_characteristic(lags, charges, PERIOD, None, SINE_GAIN)


def test_sweep_plan_rises_round_one_period():
    offsets = detector.sweep_plan(PERIOD, near=150e-12, fine=12.5e-12, coarse=200e-12, lead=2)
    steps = np.diff(offsets)
    assert np.all(steps > 0)
    assert offsets[2:].max() - offsets[2:].min() < PERIOD
    assert offsets[2:].max() - offsets[2:].min() > PERIOD - 200e-12
    assert detector.wrap(offsets[:2] - offsets[-2:], PERIOD) == pytest.approx([0, 0], abs=1e-15)
    dense = offsets[np.abs(offsets) <= 150e-12 + 1e-15]
    assert dense.size == 25 and np.diff(dense) == pytest.approx(np.full(24, 12.5e-12))
    assert steps.max() <= 200e-12 and np.all(steps[1:] / steps[:-1] <= 2 + 1e-9)
    with pytest.raises(DetectorError, match="below half a period"):
        detector.sweep_plan(PERIOD, near=900e-12)
    with pytest.raises(DetectorError, match="positive"):
        detector.sweep_plan(PERIOD, fine=-1e-12)
    with pytest.raises(DetectorError, match="whole number"):
        detector.sweep_plan(PERIOD, lead=0)


def test_settling_edges_follow_an_exponential_period():
    time, edges = 1e-9, []
    for _ in range(800):
        time += 1 / 602e6 + 40e-12 * np.exp(-time / 30e-9)
        edges.append(time)
    edges = np.array(edges)
    measured = edges[edges < 110e-9]
    carried = detector.settling_edges(measured, 20e-9, edges[-1])
    assert carried[:edges.size] == pytest.approx(edges, abs=2e-12)
    straight = measured[-1] + np.arange(1, 200) * (measured[-1] - measured[-25]) / 24
    assert np.max(np.abs(straight - edges[measured.size:measured.size + 199])) > 5e-12
    with pytest.raises(DetectorError, match="needed"):
        detector.settling_edges(measured, 100e-9, 1e-6)
    with pytest.raises(DetectorError, match="do not increase"):
        detector.settling_edges(measured[::-1], 20e-9, 1e-6)


def test_window_bounds_either_side():
    lags = np.arange(-10, 10) * 50e-12
    flags = (lags >= -100e-12) & (lags <= 50e-12)
    low, high = detector.window_bounds(lags, flags, PERIOD, 0.0)
    assert low == pytest.approx(-125e-12) and high == pytest.approx(75e-12)
    with pytest.raises(DetectorError, match="off at"):
        detector.window_bounds(lags, ~flags, PERIOD, 0.0)


def test_window_margin_inside_and_outside():
    lags = np.arange(-10, 10) * 50e-12
    flags = (lags >= -100e-12) & (lags <= 50e-12)
    # the window runs from -125 to +75 ps, so 0 lies 75 ps inside its high edge
    assert detector.window_margin(lags, flags, PERIOD, 0.0) == pytest.approx(75e-12)
    assert detector.window_margin(lags, flags, PERIOD, -90e-12) == pytest.approx(35e-12)

    # a lock point outside the window reads negative, on either side
    assert detector.window_margin(lags, flags, PERIOD, -160e-12) == pytest.approx(-35e-12)
    assert detector.window_margin(lags, flags, PERIOD, 110e-12) == pytest.approx(-35e-12)

    # the lags in the other order give the same margin
    assert detector.window_margin(lags[::-1], flags[::-1], PERIOD, -90e-12) == \
        pytest.approx(35e-12)


def test_window_margin_rejects_bad_input():
    lags = np.arange(-10, 10) * 50e-12
    with pytest.raises(DetectorError, match="never set"):
        detector.window_margin(lags, np.zeros(lags.size, bool), PERIOD, 0.0)
    with pytest.raises(DetectorError, match="every sample"):
        detector.window_margin(lags, np.ones(lags.size, bool), PERIOD, 0.0)
    with pytest.raises(DetectorError, match="against"):
        detector.window_margin(lags, np.ones(3, bool), PERIOD, 0.0)
    with pytest.raises(DetectorError):
        detector.window_margin([0.0, np.nan, 1e-12], [True, False, True], PERIOD, 0.0)


def test_pulse_timing():
    reference = np.array([10e-9, 30e-9, 50e-9])
    delay, width = detector.pulse_timing(reference, reference + 1.1e-9, reference + 3.1e-9)
    assert delay == pytest.approx(1.1e-9) and width == pytest.approx(2.0e-9)
    with pytest.raises(DetectorError, match="no pulse"):
        detector.pulse_timing(reference, [1e-9, 2e-9], [1.5e-9, 2.5e-9])


# Spur

def test_fourier_amplitude_of_a_sine_on_a_drift():
    time = np.linspace(0, 200e-9, 20001)
    signal = 0.8 + 2e-3 * np.sin(2 * np.pi * 50e6 * time + 0.7) + 5e4 * time
    assert detector.fourier_amplitude(time, signal, 50e6, 40e-9, 6) == pytest.approx(2e-3, rel=1e-3)
    assert detector.fourier_amplitude(time, 0.8 + 5e4 * time, 50e6, 40e-9, 6) < 1e-7


def test_fourier_amplitude_rejects_bad_windows():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(DetectorError, match="outside"):
        detector.fourier_amplitude(time, np.zeros(1001), 50e6, 50e-9, 6)
    with pytest.raises(DetectorError, match="whole number"):
        detector.fourier_amplitude(time, np.zeros(1001), 50e6, 0.0, 2.5)


def test_edge_step_of_known_kicks():
    edges = np.arange(120) * PERIOD + 0.2e-9
    samples = np.array([20e-9, 40e-9, 60e-9])
    edges = edges + np.searchsorted(samples, edges) * 7e-12
    assert detector.edge_step(edges, samples, 1e-9) == pytest.approx(7e-12, rel=1e-6)
    assert detector.edge_step(edges - np.searchsorted(samples, edges) * 14e-12, samples,
                              1e-9) == pytest.approx(-7e-12, rel=1e-6)


def test_edge_step_needs_a_sample_inside():
    edges = np.arange(20) * PERIOD
    with pytest.raises(DetectorError, match="span"):
        detector.edge_step(edges, [1.0], 1e-9)


def test_spur_of_known_ripple_and_kick():
    # 1 mV at 300 MHz/V: 6e-3; 5 ps at 600 MHz: 2 x 3e-3 = 6e-3; sum 12e-3, half 6e-3
    spur = detector.spur_dbc(300e6, 1e-3, 50e6, 600e6, 5e-12)
    assert spur == pytest.approx(20 * math.log10(6e-3), abs=1e-9)
    assert detector.spur_dbc(300e6, 1e-3, 50e6, 600e6, -5e-12) == pytest.approx(spur)
    assert detector.spur_dbc(300e6, 1e-3, 50e6, 600e6, 0.0) == pytest.approx(
        20 * math.log10(3e-3))


def test_spur_rejects_bad_input():
    with pytest.raises(DetectorError, match="both zero"):
        detector.spur_dbc(300e6, 0.0, 50e6, 600e6, 0.0)
    with pytest.raises(DetectorError, match="finite"):
        detector.spur_dbc(300e6, float("nan"), 50e6, 600e6, 1e-12)
    with pytest.raises(DetectorError, match="positive"):
        detector.spur_dbc(-300e6, 1e-3, 50e6, 600e6, 1e-12)


# Filter and droop

FILTER = """* filter
.subckt filter vdd vss vctrl hold preset
XMholdn vctrl holdb vf vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4
XRz vc1 vf vss sky130_fd_pr__res_high_po W=1.41 L=14 mult=1 m=1
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
XC2 vf vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5
XRkeep vmid vdd vss sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1
.ends
"""


def test_filter_values_from_text():
    values = detector.filter_values(FILTER)
    assert values["c1_f"] == pytest.approx(55 * 900 * 2e-15)
    assert values["c2_f"] == pytest.approx(5 * 400 * 2e-15)
    assert values["r_ohm"] == pytest.approx(325 * 14.247 / 1.409 + 345.8312 / 1.5648, rel=1e-6)
    assert values["nodes"] == ("vf", "vc1")


def test_filter_values_rejects_missing_parts():
    with pytest.raises(DetectorError, match="not found"):
        detector.filter_values(FILTER.replace("filter", "other"))
    with pytest.raises(DetectorError, match="0 resistors"):
        detector.filter_values(FILTER.replace("XC2 vf", "XC2 vx"))


def test_droop_of_a_ramp():
    time = np.linspace(0, 1.2e-6, 1201)
    assert detector.droop(time, 0.8 - 300.0 * time, 0.1e-6, 1e-6) == pytest.approx(-300.0)
    with pytest.raises(DetectorError, match="outside"):
        detector.droop(time, time, 0.5e-6, 1e-6)


# Gain code and lock window

def test_code_steps_known_answer_in_both_orders():
    geometric = 30 * 1.24 ** np.arange(8)
    step, span = detector.code_steps(geometric)
    assert step == pytest.approx(1.24, rel=1e-9)
    assert span == pytest.approx(1.24 ** 7, rel=1e-9)
    # the worst step wherever it lies, and signs dropped as the DC figures come
    assert detector.code_steps([1.0, 1.25, 1.5])[0] == pytest.approx(1.25)
    assert detector.code_steps([-1.0, -1.2, -1.5])[0] == pytest.approx(1.25)
    assert detector.code_steps([1.0, 2.0, 2.2])[1] == pytest.approx(2.2)


def test_code_steps_rejects_bad_input():
    with pytest.raises(DetectorError, match="does not rise"):
        detector.code_steps([2.0, 1.0, 3.0])
    with pytest.raises(DetectorError, match="no output"):
        detector.code_steps([0.0, 1.0])
    with pytest.raises(DetectorError, match="not finite"):
        detector.code_steps([1.0, math.nan])
    with pytest.raises(DetectorError, match="needed"):
        detector.code_steps([1.0])


def test_rising_zero_known_answer_and_sign():
    inputs = np.linspace(-0.06, 0.06, 13)
    assert detector.rising_zero(inputs, 2e-5 * (inputs - 0.004)) == pytest.approx(0.004)
    assert detector.rising_zero(inputs, 2e-5 * (inputs + 0.007)) == pytest.approx(-0.007)
    with pytest.raises(DetectorError, match="falls"):
        detector.rising_zero(inputs, -2e-5 * (inputs - 0.004))


def test_rising_zero_rejects_bad_input():
    inputs = np.linspace(-1, 1, 5)
    with pytest.raises(DetectorError, match="crosses zero 0 times"):
        detector.rising_zero(inputs, np.ones(5))
    with pytest.raises(DetectorError, match="crosses zero 3 times"):
        detector.rising_zero(inputs, [-1, 1, -1, 1, 1])
    with pytest.raises(DetectorError, match="against"):
        detector.rising_zero(inputs, np.ones(4))
    with pytest.raises(DetectorError, match="do not increase"):
        detector.rising_zero(inputs[::-1], inputs)


def test_window_edges_known_answer():
    inputs = np.arange(-0.18, 0.1801, 0.003)
    flags = (inputs > -0.110) & (inputs < 0.125)
    low, high = detector.window_edges(inputs, flags)
    assert low == pytest.approx(-0.1095, abs=1e-9)
    assert high == pytest.approx(0.1245, abs=1e-9)
    assert (low + high) / 2 == pytest.approx(0.0075, abs=2e-3)


def test_window_edges_rejects_bad_input():
    inputs = np.arange(10.0)
    with pytest.raises(DetectorError, match="never set"):
        detector.window_edges(inputs, np.zeros(10, bool))
    with pytest.raises(DetectorError, match="no bound"):
        detector.window_edges(inputs, inputs < 4)
    with pytest.raises(DetectorError, match="more than one run"):
        detector.window_edges(inputs, [0, 1, 1, 0, 1, 0, 0, 0, 0, 0])
    with pytest.raises(DetectorError, match="against"):
        detector.window_edges(inputs, np.ones(9, bool))


# Code figures of the detector bench

def detector_bench():
    """The detector bench script as a module."""
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "detector.py"
    spec = importlib.util.spec_from_file_location("detector_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class CodeSim:
    def __init__(self, lockdet=True):
        self.lockdet = lockdet
        self.cpu_s = 1.0
        self.vdd = 1.8

    def has(self, cell):
        return cell != "lockdet" or self.lockdet


def test_code_figures_known_answer_in_both_orders(monkeypatch):
    bench = detector_bench()
    blocks = bench.blocks
    zeros = {0.5: {0: 0.002, 4: -0.009}, 1.2: {0: 0.004, 4: 0.001}, 0.85: {0: 0.003, 4: -0.001}}
    monkeypatch.setattr(blocks, "gm_code_figures", lambda sim, vctrl: (1.24, 4.6))
    monkeypatch.setattr(blocks, "gm_zero", lambda sim, vctrl: zeros[vctrl])
    monkeypatch.setattr(blocks, "window_edges", lambda sim: (-0.100, 0.120))
    figures = bench.code_figures(CodeSim())
    assert figures["gm_code_step_max"] == 1.24 and figures["gm_code_span"] == 4.6
    assert figures["gm_zero_mv"] == pytest.approx(-9.0)
    # centre +10 mV against zeros of +3 and -1 mV at mid-window: the worst is +11 mV
    assert figures["lockdet_window_offset_mv"] == pytest.approx(11.0)
    assert figures["lockdet_window_low_mv"] == pytest.approx(110.0)
    assert figures["lockdet_window_high_mv"] == pytest.approx(110.0)
    zeros[0.5], zeros[1.2] = zeros[1.2], {0: 0.009, 4: -0.002}
    zeros[0.85] = {0: -0.030, 4: 0.003}
    figures = bench.code_figures(CodeSim())
    assert figures["gm_zero_mv"] == pytest.approx(-30.0)
    assert figures["lockdet_window_offset_mv"] == pytest.approx(40.0)


def test_code_figures_without_lockdet_or_with_a_failed_deck(monkeypatch, capsys):
    bench = detector_bench()
    blocks = bench.blocks
    monkeypatch.setattr(blocks, "gm_code_figures", lambda sim, vctrl: (1.24, 4.6))
    monkeypatch.setattr(blocks, "gm_zero", lambda sim, vctrl: {0: 0.001})
    figures = bench.code_figures(CodeSim(lockdet=False))
    assert "lockdet_window_offset_mv" not in figures

    def broken(sim, vctrl):
        raise blocks.SimulationError("gmcodes: plus3 not printed")

    monkeypatch.setattr(blocks, "gm_code_figures", broken)
    monkeypatch.setattr(blocks, "simulator_from_environment", lambda: CodeSim())
    assert bench.main(["--codes"]) == 1
    assert "plus3 not printed" in capsys.readouterr().err
