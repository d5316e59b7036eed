"""Loop model: gains, noise and design"""

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from pll.model import ModelInputError, load_params
from pll.model.design import (agreement_pct, choose_filter, choose_values, filter_for, fll_current,
                              fll_damping, gain_table, lock_points)
from pll.model.jitter import (BUDGET_PS, frequency_grid, jitter, output_spectra, plot_phase_noise,
                              rms_jitter_s)
from pll.model.loop import (SamplingLoopGain, closed_loop_bandwidth_hz, crossover_hz, loop_figures,
                            phase_margin_deg)
from pll.model import design
from pll.model.params import check_params

CASES = Path(__file__).parent / "cases" / "model"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def typical():
    return load_params(CASES / "tt_ratio12.json")


def bare_loop(constant, r, c1, c2, delay=0.0):
    """A loop whose constant Kq / T_ref x Kvco / f is given directly."""
    return SamplingLoopGain(charge_gain_c_per_s=constant * 20e-9 / 0.4, t_ref_s=20e-9, kvco_per_f=0.4,
                            r_ohm=r, c1_f=c1, c2_f=c2, delay_s=delay)


# type-II loop against the textbook

def test_second_order_bandwidth_and_margin():
    print("second-order loop with C2 = 0 against wn, zeta formulas")
    r, c1, constant = 5e3, 100e-12, 2.0e3
    loop = bare_loop(constant, r, c1, 0.0)
    wn = math.sqrt(constant / c1)
    zeta = r * c1 * wn / 2
    crossover = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert crossover_hz(loop) == pytest.approx(crossover / (2 * math.pi), rel=1e-6)
    assert closed_loop_bandwidth_hz(loop) == pytest.approx(bandwidth / (2 * math.pi), rel=1e-4)
    assert phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(r * c1 * crossover)), abs=1e-4)


@pytest.mark.parametrize("stretch", [4.0, 16.0, 40.0])
def test_margin_at_geometric_mean_with_delay(stretch):
    print(f"zero/pole placed around 1.2 MHz with b = {stretch}, 12 ns delay")
    constant, crossover, delay = 2.0e3, 1.2e6, 12e-9
    loop = bare_loop(constant, *filter_for(constant, delay, crossover, stretch), delay=delay)
    lead = math.degrees(math.atan(math.sqrt(stretch)) - math.atan(1 / math.sqrt(stretch)))
    lag = math.degrees(2 * math.pi * crossover * delay)
    assert crossover_hz(loop) == pytest.approx(crossover, rel=1e-6)
    assert phase_margin_deg(loop) == pytest.approx(lead - lag, abs=1e-3)
    assert loop.c1_f / loop.c2_f == pytest.approx(stretch - 1)


def test_loop_gain_units(typical):
    print("crossover of the typical case from Kq / T_ref x Kvco / f x R")
    loop = SamplingLoopGain.from_params(typical)
    constant = 0.092e-15 / 1e-12 / 20e-9 * 255e6 / 600e6
    assert loop.constant == pytest.approx(constant, rel=1e-9)
    c1, c2 = typical["filter"]["c1_f"], typical["filter"]["c2_f"]

    # well above the zero the loop gain is constant x R x C1 / (C1 + C2) / omega
    expected = constant * typical["filter"]["r_ohm"] * c1 / (c1 + c2) / (2 * math.pi)
    assert crossover_hz(loop) == pytest.approx(expected, rel=0.08)
    assert loop.delay_s == pytest.approx(10e-9 + 1e-9 + 1e-9)


def test_peaking_and_bandwidth_above_crossover(typical):
    figures = loop_figures(SamplingLoopGain.from_params(typical))
    print(figures)
    assert 1.3 < figures["bandwidth_mhz"] / figures["crossover_mhz"] < 1.8
    assert 0 < figures["peaking_db"] < 3


# noise

def test_first_order_low_pass_jitter():
    print("white noise through a first-order low pass, integrated 10 kHz to 25 MHz")
    level, corner, f_out = 1e-12, 1e6, 600e6
    f = frequency_grid()
    spectrum = level / (1 + (f / corner) ** 2)
    closed = level * corner * (math.atan(25e6 / corner) - math.atan(10e3 / corner))
    assert rms_jitter_s(f, spectrum, f_out) == pytest.approx(math.sqrt(closed) / (2 * math.pi * f_out),
                                                             rel=1e-4)


def quiet(params):
    """Every source far below the one under test."""
    params = copy.deepcopy(params)
    for name in ("reference", "detector", "buffer", "ring"):
        params["noise"][f"{name}_l_dbc_hz"] = [[1e3, -250.0], [1e8, -250.0]]
    params["noise"]["temperature_k"] = 1e-30
    return params


def test_buffer_noise_is_added_flat(typical):
    params = quiet(typical)
    params["noise"]["buffer_l_dbc_hz"] = [[1e3, -140.0], [1e8, -140.0]]
    result = jitter(SamplingLoopGain.from_params(params), params)
    expected = math.sqrt(2 * 1e-14 * (25e6 - 10e3)) / (2 * math.pi * 600e6) * 1e12
    print(result["by_source_ps"], expected)
    assert result["by_source_ps"]["buffer"] == pytest.approx(expected, rel=1e-3)


def test_free_running_ring_with_flicker(typical):
    print("ring through a loop with no gain: A/f^2 (1 + fc/f) integrated in closed form")
    params = quiet(typical)
    params["noise"]["ring_l_dbc_hz"] = [[1e6, -100.0]]
    params["noise"]["ring_flicker_corner_hz"] = 2e5
    loop = SamplingLoopGain.from_params(params).scaled(1e-12)
    result = jitter(loop, params)
    a = 2 * 1e-10 * 1e12 / (1 + 0.2)
    f1, f2, fc = 10e3, 25e6, 2e5
    power = a * (1 / f1 - 1 / f2) + a * fc / 2 * (1 / f1 ** 2 - 1 / f2 ** 2)
    expected = math.sqrt(power) / (2 * math.pi * 600e6) * 1e12
    assert result["by_source_ps"]["ring"] == pytest.approx(expected, rel=2e-3)
    target = -100 + 20 * math.log10(BUDGET_PS["ring"] / expected)
    assert result["ring_target_at_1mhz_dbc_hz"] == pytest.approx(target, abs=0.02)


def test_resistor_noise_in_band(typical):
    print("4kTR far inside the loop, where 1/(1+L) is s^2 (C1 + C2) / constant")
    params = quiet(typical)
    params["noise"]["temperature_k"] = 300.0
    loop = SamplingLoopGain.from_params(params)
    s_phi = output_spectra(loop, params, np.array([1e3]))["resistor"][0]

    # divider C1 / (C1 + C2), ring 2 pi Kvco / s, loop s^2 (C1 + C2) / constant
    omega = 2 * math.pi * 1e3
    kvco = loop.kvco_per_f * 600e6
    gain = 2 * math.pi * kvco * omega * loop.c1_f / loop.constant
    assert s_phi == pytest.approx(4 * BOLTZMANN * 300.0 * loop.r_ohm * gain ** 2, rel=0.02)


def test_typical_jitter_and_plot(typical, tmp_path):
    result = jitter(SamplingLoopGain.from_params(typical), typical)
    print({k: v for k, v in result.items() if k != "note"})
    assert result["by_source_ps"]["ring"] > result["by_source_ps"]["buffer"]
    assert result["jitter_ps"] ** 2 == pytest.approx(sum(x ** 2 for x in result["by_source_ps"].values()),
                                                     rel=1e-6)
    assert "estimate" in result["note"]
    path = plot_phase_noise(SamplingLoopGain.from_params(typical), typical, tmp_path / "noise.png")
    assert Path(path).stat().st_size > 10000


# design

def test_chosen_filter_centres_bandwidth(typical):
    chosen = choose_values(typical)
    print(chosen)
    assert chosen["bandwidth_mhz"] == pytest.approx(2.1, rel=2e-3)
    assert chosen["worst_spread_margin_deg"] >= 55
    assert chosen["c1_f"] / chosen["c2_f"] == pytest.approx(chosen["stretch"] - 1)
    params = copy.deepcopy(typical)
    params["filter"].update(r_ohm=chosen["r_ohm"], c1_f=chosen["c1_f"], c2_f=chosen["c2_f"],
                            icp_a=None)
    lowest = min(point["kvco_hz_per_v"] for point in lock_points(params))
    assert fll_damping(params, lowest, chosen["icp_a"]) == pytest.approx(0.7, rel=1e-9)


def test_fll_damping_of_the_first_loop(typical):
    print("5 uA into 3.5 kOhm, 100 pF at N = 12 and 455 MHz/V has a damping of 0.24")
    assert fll_damping(typical, 455e6, 5e-6) == pytest.approx(0.24, abs=0.005)
    pump = fll_current(typical, damping=0.7)
    assert fll_damping(typical, pump["kvco_hz_per_v"], pump["icp_a"]) == pytest.approx(0.7)


def test_gain_table_picks_the_centring_code(typical):
    slow = copy.deepcopy(typical)
    slow["corner"] = "slow"
    slow["detector"]["charge_gain_fc_per_ps"] = 0.092 / 1.15 ** 2
    result = gain_table({"tt": {12: typical}, "slow": {12: slow}}, drift_v=0.0)
    table = result["table"][12]
    print(table, result["by_corner"])
    assert len(table) == 8 and all(0 <= code <= 7 for code in table)

    # each corner alone would pick codes two steps apart, so the shared code sits between
    alone_fast = gain_table({"tt": {12: typical}}, drift_v=0.0)["table"][12][0]
    alone_slow = gain_table({"slow": {12: slow}}, drift_v=0.0)["table"][12][0]
    assert alone_slow == alone_fast + 2
    assert alone_fast <= table[0] <= alone_slow
    report = result["by_corner"][("tt", 12)]
    assert report["bandwidth_low_mhz"] <= report["bandwidth_high_mhz"]


def test_gain_table_holds_the_lock_point_bandwidth():
    print("ff_1v89_m40C ratio 12, band 7 steep below its lock point: code 0 is best over the drift")
    print("points but leaves the lock point at 1.03 MHz, so the table takes the next code")
    steep = load_params(CASES / "ff_ratio12_steep.json")
    band = int(steep["ring"]["band"])
    code = gain_table({"ff": {12: steep}})["table"][12][band]
    point = [p for p in lock_points(steep) if p["band"] == band][0]
    at_lock = [design.bandwidth_and_margin(design.band_loop(steep, band, point["vctrl_v"], c))[0]
               for c in (code - 1, code)]
    assert code == 1
    assert at_lock[0] < design.LOCK_BANDWIDTH_MIN_HZ <= at_lock[1]


def test_agreement():
    assert agreement_pct([80e-12, 40e-12, 0.0], [80e-12, 50e-12, 4e-12], 80e-12) == pytest.approx(12.5)
    assert agreement_pct([0.0, 50e-12], [10e-12, 40e-12], -80e-12) == pytest.approx(12.5)
    with pytest.raises(ModelInputError, match="differ in length"):
        agreement_pct([1.0, 2.0], [1.0], 1.0)


# inputs

@pytest.mark.parametrize("path, garble, message", [
    ("filter.r_ohm", None, "filter.r_ohm is missing"),
    ("filter.c1_f", "big", "not a number"),
    ("f_ref_hz", float("nan"), "not finite"),
    ("ratio", 10, "ratio must be 8 or 12"),
    ("detector.lag_ps", [0, 1, 1, 2], "does not increase|differ in length"),
    ("noise.ring_l_dbc_hz", [[1e6]], "rows"),
    ("ring.tuning", {"0": [[0.5, 6e8], [0.6, 5e8]]}, "does not rise"),
])
def test_bad_inputs_raise(typical, path, garble, message):
    params = copy.deepcopy(typical)
    *parents, last = path.split(".")
    node = params
    for part in parents:
        node = node[part]
    if garble is None:
        del node[last]
    else:
        node[last] = garble
    with pytest.raises(ModelInputError, match=message):
        check_params(params)


def test_characteristic_without_lock_crossing(typical):
    params = copy.deepcopy(typical)
    params["detector"]["charge_fc"] = [abs(x) + 1 for x in params["detector"]["charge_fc"]]
    with pytest.raises(ModelInputError, match="no rising zero crossing"):
        check_params(params)


def test_missing_file():
    with pytest.raises(ModelInputError, match="not found"):
        load_params(CASES / "absent.json")
