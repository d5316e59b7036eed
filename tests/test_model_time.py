"""Loop model: sampled loop and plant"""

import copy
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from pll.model import ModelInputError, Plant, figures, load_params, step_response
from pll.model.design import fll_settling, fractional_lock
from pll.model.loop import SamplingLoopGain, linear_step_response, sampled_step_response
from pll.model.sampled import phase_step_response, standby_relock

CASES = Path(__file__).parent / "cases" / "model"


@pytest.fixture(scope="module")
def typical():
    return load_params(CASES / "tt_ratio12.json")


@pytest.fixture(scope="module")
def typical8():
    return load_params(CASES / "tt_ratio8.json")


def with_characteristic(params, shape, slope_fc_per_ps=0.092, clip_fc=None):
    """The params with a made-up characteristic over one ring period."""
    params = copy.deepcopy(params)
    period = 1 / (params["ratio"] * params["f_ref_hz"])
    lag = np.linspace(-period / 2, period / 2, 129)[:-1]
    if shape == "linear":
        charge = slope_fc_per_ps * lag * 1e12
    elif shape == "trapezoid":
        triangle = np.where(np.abs(lag) < period / 4, lag, np.sign(lag) * period / 2 - lag)
        charge = np.clip(slope_fc_per_ps * triangle * 1e12, -clip_fc, clip_fc)
    else:
        charge = slope_fc_per_ps * 1e12 * period / (2 * math.pi) * np.sin(2 * math.pi * lag / period)
    params["detector"].update(lag_ps=list(lag * 1e12), charge_fc=list(charge),
                              quad_lag_ps=list(lag * 1e12),
                              quad=list((np.abs(lag) < period / 4).astype(int)))
    params["detector"].pop("charge_gain_fc_per_ps", None)
    return params


# sampled loop against linear responses

def test_small_step_matches_exact_sampled_loop(typical):
    print("linear characteristic and tuning: time-domain loop against the matrix-exponential recursion")
    params = with_characteristic(typical, "linear")
    response = phase_step_response(params, 5.0, periods=80, first_pulse=False)
    loop = SamplingLoopGain.from_params(params)
    exact = sampled_step_response(loop, 5.0, 80, params["detector"]["pulse_delay_s"],
                                  params["detector"]["pulse_width_s"])
    assert np.max(np.abs(response["lag_ps"] - exact)) < 1e-3 * 5.0
    doubled = sampled_step_response(loop.scaled(2), 5.0, 80, 1e-9, 2e-9)
    assert np.max(np.abs(response["lag_ps"] - doubled)) > 0.2 * 5.0


def test_small_step_near_continuous_model(typical):
    print("continuous loop with the T/2 lag: within 15 % of the step, cycle by cycle")
    params = with_characteristic(typical, "linear")
    response = phase_step_response(params, 5.0, periods=80, first_pulse=False)
    loop = SamplingLoopGain.from_params(params)
    continuous = linear_step_response(loop, 5.0, response["time_s"])
    assert np.max(np.abs(response["lag_ps"] - continuous)) < 0.15 * 5.0
    for factor in (0.5, 2.0):
        other = linear_step_response(loop.scaled(factor), 5.0, response["time_s"])
        assert np.max(np.abs(response["lag_ps"] - other)) > 0.2 * 5.0


def test_phase_step_of_80_ps_settles(typical):
    response = step_response(typical, 80e-12, 0.0, periods=150)
    error = response["phase_error_s"] * 1e12
    print(np.round(error[:40], 1))
    assert error[0] == pytest.approx(80)

    # the first pulse after enable carries detector.first_pulse_fc, here none
    assert error[1] == pytest.approx(80)
    assert error[3] < error[2] < 75
    assert np.min(error) > -40
    assert np.max(np.abs(error[100:])) < 5


def test_frequency_step_sign(typical):
    print("a ring 0.5 MHz fast falls ahead (negative lag) before the loop pulls it back")
    response = step_response(typical, 0.0, 0.5e6, periods=100)
    error = response["phase_error_s"] * 1e12
    assert error[3] < -10
    assert abs(response["f_ring_hz"][-1] - 600e6) < 20e3


def test_step_response_rejects_garbage(typical):
    with pytest.raises(ModelInputError, match="not finite"):
        step_response(typical, float("nan"), 0.0)
    with pytest.raises(ModelInputError, match="not a number"):
        step_response(typical, "80 ps", 0.0)


# fractional lock

def test_fractional_lock_from_clipped_characteristic(typical):
    print("clipped characteristic from 2.8 % low holds 35/3 f_ref; a pure sine does not")
    clipped = fractional_lock(with_characteristic(typical, "trapezoid", clip_fc=12), -0.028,
                              start_lags=2, periods=3000)
    print(clipped["fraction"], clipped["multiple"])
    assert all(fraction == Fraction(35, 3) for fraction in clipped["fraction"])
    assert all(clipped["held"])
    sine = fractional_lock(with_characteristic(typical, "sine"), -0.028, start_lags=2, periods=3000)
    print(sine["fraction"], sine["multiple"])
    assert not any(fraction == Fraction(35, 3) and held
                   for fraction, held in zip(sine["fraction"], sine["held"]))


# relock and FLL

def test_standby_relock_over_a_full_period(typical):
    result = standby_relock(typical)
    print(result["worst_ns"], result["design_worst_ns"], result["worst_lag_ps"])
    assert result["times_ns"].shape == (5, 33)
    assert math.isfinite(result["worst_ns"])
    assert result["design_worst_ns"] <= result["worst_ns"]
    assert np.max(result["times_ns"]) == result["worst_ns"]


def test_fll_settles_quiet(typical):
    result = fll_settling(typical, band=0)
    print(result)
    assert math.isfinite(result["settle_s"])
    assert abs(result["error_ppm"]) < 1000


# plant

def controls(**changes):
    base = dict(bias_en=1, ring_en=1, div_en=0, sspd_en=0, fll_en=0, ratio12=1, band=0, gain=3,
                preset=1, c1_hold=0, pfd_clear=1, nudge=0)
    base.update(changes)
    return base


@pytest.fixture
def plant(typical, typical8):
    return Plant({8: typical8, 12: typical}, seed=1)


def run(plant, periods, **changes):
    for _ in range(periods):
        out = plant.step(controls(**changes))
    return out


def acquire(plant):
    run(plant, 10)
    quiet = 0
    for _ in range(2000):
        out = plant.step(controls(preset=0, fll_en=1, div_en=1))
        quiet = 0 if out["seen"] else quiet + 1
        if quiet >= 64:
            return out
    raise AssertionError("FLL never went quiet")


def test_plant_outputs(plant):
    out = plant.step(controls())
    print(out)
    for name, kind in (("div_edges", int), ("seen", int), ("quad", int), ("inwin", int),
                       ("vctrl", float), ("f_ring_hz", float), ("phase_error_s", float),
                       ("helper_drive", bool), ("sampling_drive", bool)):
        assert isinstance(out[name], kind), name
    out = run(plant, 3)
    assert out["vctrl"] == pytest.approx(0.9)


def test_plant_cold_start_and_handoff(plant):
    out = acquire(plant)
    print("after FLL", out)
    assert abs(out["f_ring_hz"] / 600e6 - 1) < 1e-3
    assert out["div_edges"] == 1
    nudge = 0
    for k in range(150):
        out = plant.step(controls(preset=0, sspd_en=1, nudge=nudge))
        nudge = int(k > 1 and not out["quad"])
    print("after sampling loop", out)
    assert out["quad"] == 1 and out["inwin"] == 1
    assert abs(out["lock_error_s"]) < 2e-12
    assert out["sampling_drive"] and not out["helper_drive"]

    # a slip of half a period flips quad
    plant.kick_phase(0.5 / 600e6)
    out = plant.step(controls(preset=0, sspd_en=1))
    assert out["quad"] == 0


def test_plant_standby_exit_relocks(plant):
    acquire(plant)
    for _ in range(200):
        plant.step(controls(preset=0, sspd_en=1))
    plant.step(controls(preset=0, sspd_en=1, c1_hold=1))
    held = run(plant, 500, preset=0, ring_en=0, c1_hold=1)
    assert held["f_ring_hz"] == 0.0 and held["quad"] == 0
    assert held["vctrl"] == pytest.approx(0.8109, abs=0.01)
    plant.restart_phase_s = 300e-12
    nudge = 0
    errors = []
    for k in range(100):
        out = plant.step(controls(preset=0, sspd_en=1, nudge=nudge))
        nudge = int(k > 1 and not out["quad"])
        errors.append(out["lock_error_s"])
    print(np.round(np.array(errors[:30]) * 1e12, 1))
    assert errors[1] == pytest.approx(300e-12 - plant.detector[12].lock_offset_s, abs=1e-12)
    assert abs(errors[-1]) < 5e-12


def test_plant_hooks(plant):
    run(plant, 5)
    plant.scale_tuning(0.5)
    out = run(plant, 2)
    assert out["f_ring_hz"] == pytest.approx(0.5 * 622.847e6, rel=1e-6)
    plant.scale_tuning(1.0)
    plant.set_state(vctrl=0.7, f_ring_hz=601e6)
    out = run(plant, 2, preset=0)
    assert out["f_ring_hz"] == pytest.approx(601e6, rel=1e-6)
    plant.set_drift(1e12)
    out = run(plant, 50, preset=0)
    assert out["f_ring_hz"] == pytest.approx(601e6 + 1e12 * 50 * 20e-9, rel=1e-4)


def test_plant_rejects_bad_controls(plant, typical):
    with pytest.raises(ModelInputError, match="lack nudge"):
        plant.step({k: v for k, v in controls().items() if k != "nudge"})
    with pytest.raises(ModelInputError, match="band must be 0 to 7"):
        plant.step(controls(band=9))
    with pytest.raises(ModelInputError, match="ratio \\[8\\]"):
        Plant({12: typical})


# bench figures

def test_figures_of_the_typical_case(typical):
    result = figures(typical)
    print({k: v for k, v in result.items() if k != "jitter_by_source_ps"})
    for name in ("bandwidth_mhz", "phase_margin_deg", "jitter_ps", "relock_ns", "fll_settle_s",
                 "relock_timeout_s", "fll_timeout_s"):
        assert math.isfinite(result[name]) and result[name] > 0, name
    assert "estimate" in result["jitter_note"]
    assert result["fll_timeout_s"] > result["fll_settle_s"]
