"""Sampled loop and lock region"""

import copy
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pll.model import ModelInputError, load_params
from pll.model.design import (RegionTuning, bandwidth_and_margin, figures, region_figures,
                              region_voltages)
from pll.model.loop import (FastLoopError, SamplingLoopGain, loop_figures, sampled_bandwidth_hz, sampled_closed_loop,
                            sampled_crossover_hz, sampled_loop_gain, sampled_margin,
                            sampled_peaking_db, sampled_phase_margin_deg, sampled_step_response)

CASES = Path(__file__).parent / "cases" / "model"
T_REF = 20e-9


@pytest.fixture(scope="module")
def typical():
    return load_params(CASES / "tt_ratio12.json")


@pytest.fixture(scope="module")
def measured():
    return load_params(CASES / "tt_ratio12_region.json")


def resistor_loop(k, delay=2e-9, width=3e-9, r=1e3):
    """A bare resistor: all of a pulse's vctrl lies inside its period, so L(z) = K / (z - 1)."""
    return SamplingLoopGain(charge_gain_c_per_s=k / (0.4 * r), t_ref_s=T_REF, kvco_per_f=0.4,
                            r_ohm=r, c1_f=math.inf, c2_f=0.0, delay_s=0.0,
                            pulse_delay_s=delay, pulse_width_s=width)


def leaky_loop(k, tau, delay, width, r=1e3):
    """R in parallel with C2, whose vctrl spills into the next periods."""
    return SamplingLoopGain(charge_gain_c_per_s=k / (0.4 * r), t_ref_s=T_REF, kvco_per_f=0.4,
                            r_ohm=r, c1_f=math.inf, c2_f=tau / r, delay_s=0.0,
                            pulse_delay_s=delay, pulse_width_s=width)


def leaky_gain(k, tau, delay, width, f):
    """L(z) of the leaky loop in closed form: the pulse's own period, then a geometric tail."""
    z = np.exp(2j * np.pi * np.asarray(f) * T_REF)
    current = 1 / width
    rest = T_REF - delay - width
    at_end = current * (1 - math.exp(-width / tau))
    own = (current * (width - tau * (1 - math.exp(-width / tau)))
           + at_end * tau * (1 - math.exp(-rest / tau)))
    left = at_end * math.exp(-rest / tau)
    decay = math.exp(-T_REF / tau)
    return k * (own + left * tau * (1 - decay) / (z - decay)) / (z - 1)


# known answers

@pytest.mark.parametrize("k", [0.3, 0.5, 0.8])
def test_first_order_loop(k):
    print(f"lag[k+1] = (1 - {k}) lag[k]: crossover at 2 sin(wT/2) = K, margin 90 - wT/2")
    loop = resistor_loop(k)
    omega_t = 2 * math.asin(k / 2)
    crossover, margin = sampled_margin(loop)
    assert crossover == pytest.approx(omega_t / (2 * math.pi * T_REF), rel=1e-7)
    assert margin == pytest.approx(90 - math.degrees(omega_t / 2), abs=1e-6)

    # |K / (z - 1 + K)| = 1/sqrt(2)
    cosine = (1 + (1 - k) ** 2 - 2 * k ** 2) / (2 * (1 - k))
    assert sampled_bandwidth_hz(loop) == pytest.approx(math.acos(cosine) / (2 * math.pi * T_REF),
                                                       rel=1e-7)
    f = np.array([1e5, 3e6, 2.4e7])
    z = np.exp(2j * np.pi * f * T_REF)
    assert np.allclose(sampled_loop_gain(f, loop), k / (z - 1), rtol=1e-12)
    assert np.allclose(sampled_closed_loop(f, loop), k / (z - 1 + k), rtol=1e-12)

    # the pulse's place inside the period does not matter here, and no hold lag is added
    later = resistor_loop(k, delay=12e-9, width=1e-9)
    assert sampled_phase_margin_deg(later) == pytest.approx(margin, abs=1e-6)


def test_first_order_peaking():
    print("K = 1.5 rings: peak |H| = K / (2 - K) at f_ref/2")
    loop = resistor_loop(1.5)
    assert sampled_peaking_db(loop) == pytest.approx(20 * math.log10(1.5 / 0.5), abs=1e-4)
    assert sampled_peaking_db(resistor_loop(0.5)) == pytest.approx(0.0, abs=1e-6)


def test_leaky_loop_with_pulse_delay():
    print("R || C2 with the pulse 12 ns after the sample: margin against the closed form")
    k, tau, delay, width = 0.5, 10e-9, 12e-9, 2e-9
    loop = leaky_loop(k, tau, delay, width)
    f = np.geomspace(1e4, 2.5e7, 7)
    assert np.allclose(sampled_loop_gain(f, loop), leaky_gain(k, tau, delay, width, f), rtol=1e-10)

    def margin_of(pulse_delay):
        crossover = brentq(lambda x: abs(leaky_gain(k, tau, pulse_delay, width, x)) - 1, 1e5, 2.4e7)
        return crossover, math.degrees(np.angle(-leaky_gain(k, tau, pulse_delay, width, crossover)))
    crossover, margin = margin_of(delay)
    assert sampled_crossover_hz(loop) == pytest.approx(crossover, rel=1e-7)
    assert sampled_phase_margin_deg(loop) == pytest.approx(margin, abs=1e-6)

    # without the delay the margin would be several degrees higher
    assert margin_of(0.0)[1] - margin > 5
    assert sampled_phase_margin_deg(leaky_loop(k, tau, 0.0, width)) == pytest.approx(
        margin_of(0.0)[1], abs=1e-6)


# against the time response

def test_frequency_response_of_the_step_response(typical):
    print("DTFT of the lag steps of sampled_step_response against 1 / (1 + L)")
    loop = SamplingLoopGain.from_params(typical)
    periods = 3000
    lag = sampled_step_response(loop, 1.0, periods, loop.pulse_delay_s, loop.pulse_width_s)
    assert abs(lag[-1]) < 1e-12
    steps = np.diff(np.concatenate(([0.0], lag)))
    f = np.array([1e5, 1e6, 2e6, 5e6, 2e7])
    k = np.arange(periods)
    spectrum = np.array([np.sum(steps * np.exp(-2j * np.pi * x * k * T_REF)) for x in f])
    assert np.max(np.abs(spectrum - 1 / (1 + sampled_loop_gain(f, loop)))) < 1e-9
    for factor in (0.5, 2.0):
        other = 1 / (1 + sampled_loop_gain(f, loop.scaled(factor)))
        assert np.max(np.abs(spectrum - other)) > 0.05


def test_settling_from_the_closed_loop(typical):
    print("step response by inverse DFT of 1 / (1 + L) against sampled_step_response, and its settling")
    periods = 4096
    f = np.arange(periods) / (periods * T_REF)
    for factor in (0.7, 1.0, 1.4):
        loop = SamplingLoopGain.from_params(typical).scaled(factor)
        error = np.zeros(periods, dtype=complex)
        error[1:] = 1 / (1 + sampled_loop_gain(f[1:], loop))
        from_frequency = np.cumsum(np.fft.ifft(error).real)[:1000]
        lag = sampled_step_response(loop, 1.0, 1000, loop.pulse_delay_s, loop.pulse_width_s)
        assert np.max(np.abs(from_frequency - lag)) < 1e-9
        settled = [np.flatnonzero(np.abs(x) > 0.02)[-1] + 1 for x in (from_frequency, lag)]
        print(factor, settled, sampled_bandwidth_hz(loop))
        assert settled[0] == settled[1]


def test_sampled_beside_continuous(typical):
    result = loop_figures(SamplingLoopGain.from_params(typical))
    print(result)
    assert result["phase_margin_deg"] > result["phase_margin_continuous_deg"]
    assert result["bandwidth_mhz"] == pytest.approx(result["bandwidth_continuous_mhz"], rel=0.2)
    assert result["crossover_mhz"] == pytest.approx(result["crossover_continuous_mhz"], rel=0.05)


# lock region

def with_region(params, slope_at_low, slope_at_high, span=0.25):
    """The params with a region whose Kvco runs linearly from one end's slope to the other's."""
    params = copy.deepcopy(params)
    lock_v, lock_f = params["ring"]["vctrl_lock_v"], params["ring"]["f_lock_hz"]
    volts = np.array(region_voltages(lock_v, span))
    low = lock_v - span
    curvature = (slope_at_high - slope_at_low) / (2 * span)

    def frequency(v):
        return slope_at_low * (v - low) + curvature / 2 * (v - low) ** 2
    hertz = lock_f + frequency(volts) - frequency(lock_v)
    params["ring"]["lock_region"] = [[float(v), float(f)] for v, f in zip(volts, hertz)]
    params["ring"]["tuning"][str(params["ring"]["band"])] = params["ring"]["lock_region"]
    params["ring"]["kvco_hz_per_v"] = slope_at_low + curvature * (lock_v - low)
    return params


def test_region_with_constant_kvco_is_the_lock_point(typical):
    params = with_region(typical, 255e6, 255e6)
    result = figures(params, gain_code=3, relock=False, fll=False, jitter=False)
    print(result)
    assert result["bandwidth_mhz"] == pytest.approx(result["bandwidth_lock_mhz"], rel=1e-6)
    assert result["bandwidth_high_mhz"] == pytest.approx(result["bandwidth_lock_mhz"], rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(result["phase_margin_lock_deg"], abs=1e-6)
    assert result["kvco_fit_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("low_slope, high_slope", [(150e6, 350e6), (350e6, 150e6)])
def test_region_picks_its_worst_in_either_order(typical, low_slope, high_slope):
    params = with_region(typical, low_slope, high_slope)
    result = region_figures(params, 3)
    print(result)
    lock_v = params["ring"]["vctrl_lock_v"]
    slow_end = lock_v - 0.25 if low_slope < high_slope else lock_v + 0.25
    fast_end = 2 * lock_v - slow_end
    assert result["bandwidth_low_at_v"] == pytest.approx(slow_end)
    assert result["bandwidth_high_at_v"] == pytest.approx(fast_end)
    assert result["kvco_low_mhz_per_v"] == pytest.approx(150, rel=0.02)
    assert result["kvco_high_mhz_per_v"] == pytest.approx(350, rel=0.02)

    # each end's bandwidth is that of the loop at the fit's Kvco there
    tuning = RegionTuning(params["ring"]["lock_region"])
    loops = {end: SamplingLoopGain.from_params(params, gain_code=3,
                                               kvco_per_f=float(tuning.kvco(end)) / 600e6)
             for end in (slow_end, fast_end)}
    assert result["bandwidth_low_mhz"] == pytest.approx(sampled_bandwidth_hz(loops[slow_end]) / 1e6,
                                                        rel=1e-6)
    assert result["bandwidth_high_mhz"] == pytest.approx(sampled_bandwidth_hz(loops[fast_end]) / 1e6,
                                                         rel=1e-6)
    assert result["bandwidth_high_mhz"] > 1.8 * result["bandwidth_low_mhz"]
    assert result["phase_margin_low_deg"] <= min(sampled_phase_margin_deg(loop)
                                                 for loop in loops.values()) + 1e-9


def test_measured_region(measured):
    result = figures(measured, relock=False, fll=False, jitter=False, region=True,
                     gain_code=measured["detector"]["gain_code"])
    print({k: v for k, v in result.items() if not isinstance(v, str)})
    assert result["bandwidth_mhz"] <= result["bandwidth_lock_mhz"] <= result["bandwidth_high_mhz"]
    assert result["phase_margin_deg"] <= result["phase_margin_lock_deg"]
    assert abs(result["kvco_fit_error_pct"]) < 10


def test_flat_foot_takes_the_chord():
    print("a band's flat foot: the end slope is the first chord's, 22 MHz/V, not zero")
    volts = [0.375, 0.425, 0.475, 0.525, 0.575, 0.625]
    hertz = [268.9e6, 270.0e6, 274.5e6, 289.7e6, 329.5e6, 400.3e6]
    tuning = RegionTuning(list(zip(volts, hertz)))
    assert float(tuning.kvco(0.375)) == pytest.approx(22e6, rel=1e-9)
    assert float(tuning.kvco(0.625)) > float(tuning.kvco(0.575)) > float(tuning.kvco(0.475)) > 0
    with pytest.raises(ModelInputError, match="outside the measured lock region"):
        tuning.kvco(0.7)


@pytest.mark.parametrize("rows, message", [
    ("fast", "not a list"),
    ([[0.5, 5e8], [0.6, 5.2e8], [0.7, 5.4e8]], "at least 4"),
    ([[0.5, 5e8], [0.6, 5.2e8], [0.7, 5.1e8], [0.8, 5.6e8], [0.9, 5.8e8]], "does not rise"),
    ([[0.5, 5e8], [0.6, 5.2e8], [0.6, 5.4e8], [0.8, 5.6e8], [0.9, 5.8e8]], "does not increase"),
    ([[0.5, 5e8], [0.6, float("nan")], [0.7, 5.4e8], [0.8, 5.6e8], [0.9, 5.8e8]], "not finite"),
])
def test_garbled_region_rows(rows, message):
    with pytest.raises(ModelInputError, match=message):
        RegionTuning(rows)


def test_region_must_hold_the_lock_point(typical):
    params = with_region(typical, 255e6, 255e6)
    params["ring"]["kvco_hz_per_v"] = 2 * 255e6
    with pytest.raises(ModelInputError, match="off the lock point"):
        region_figures(params, 3)
    params = with_region(typical, 255e6, 255e6)
    params["ring"]["vctrl_lock_v"] += 0.3
    with pytest.raises(ModelInputError, match="outside the measured lock region"):
        region_figures(params, 3)
    with pytest.raises(ModelInputError, match="lock_region is missing"):
        figures(typical, gain_code=3, relock=False, fll=False, jitter=False, region=True)


# garbled loops

@pytest.mark.parametrize("change, message", [
    ({"r_ohm": float("nan")}, "not finite"),
    ({"c2_f": -1e-12}, "at least 0"),
    ({"pulse_delay_s": 15e-9, "pulse_width_s": 6e-9}, "within the reference period"),
    ({"pulse_width_s": -1e-9}, "at least 0"),
    ({"kvco_per_f": -0.4}, "positive charge gain and Kvco"),
])
def test_garbled_loop_fails(typical, change, message):
    loop = SamplingLoopGain.from_params(typical)
    fields = dict(loop.__dict__, **change)
    with pytest.raises(ModelInputError, match=message):
        sampled_loop_gain(1e6, SamplingLoopGain(**fields))


def test_loop_too_fast_or_nan_frequency(typical):
    fast = SamplingLoopGain.from_params(typical).scaled(100)
    with pytest.raises(FastLoopError, match="above 1 up to f_ref/2"):
        sampled_margin(fast)
    with pytest.raises(FastLoopError, match="above -3 dB up to f_ref/2"):
        sampled_bandwidth_hz(fast)

    # the gain table counts a code too fast to sample as the worst, a garbled loop still fails
    assert bandwidth_and_margin(fast) == (math.inf, -math.inf)
    assert bandwidth_and_margin(fast.scaled(0.01))[0] < 3e6
    with pytest.raises(ModelInputError, match="not finite"):
        bandwidth_and_margin(SamplingLoopGain(**dict(fast.__dict__, c2_f=float("nan"))))
    with pytest.raises(ModelInputError, match="finite frequencies"):
        sampled_loop_gain([1e6, float("nan")], SamplingLoopGain.from_params(typical))
