"""Ring impulse sensitivity and phase noise conversion"""

import math
from pathlib import Path

import numpy as np
import pytest

from pll import noise
from pll.model import load_params
from pll.model.jitter import jitter
from pll.model.loop import SamplingLoopGain, sampled_closed_loop
from pll.noise import NoiseError

PERIOD = 1 / 600e6
CHARGE = 2e-15


def sensitivity(x):
    """A known ISF in rad/C, peaked at the rising edge."""
    return 1.5e12 * np.cos(2 * np.pi * x) + 0.3e12


def synthetic_kicks(kick_count=25, cycles_a_kick=4, drift=2e-16):
    """Ring edges with a slow period drift and a lasting delay after each kick.

    The period that holds a kick carries most of its delay and the next
    one the rest, as a ring recovering over a cycle would.
    """
    start = 20 * PERIOD
    kicks = np.array([start + k * cycles_a_kick * PERIOD + (k + 0.5) / kick_count * PERIOD
                      for k in range(kick_count)])
    phases = np.mod((kicks - 0.0) / PERIOD, 1.0)
    delays = -sensitivity(phases) * CHARGE * PERIOD / (2 * np.pi)
    count = int(kicks[-1] / PERIOD) + 3 * cycles_a_kick
    periods = PERIOD + drift * np.arange(count)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    for kick, delay in zip(kicks, delays):
        holder = np.searchsorted(edges, kick)
        edges[holder:] += 0.7 * delay
        edges[holder + 1:] += 0.3 * delay
    return edges, kicks, phases, delays


# impulse sensitivity

def test_kick_shifts_recover_each_delay_under_drift():
    print("kick delays from synthetic edges with drift")
    edges, kicks, _, delays = synthetic_kicks()
    shifts, period, misfit = noise.kick_shifts(edges, kicks, 1.5 * PERIOD)
    assert shifts == pytest.approx(delays, rel=1e-3, abs=1e-17)
    assert misfit < 1e-17
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_isf_from_kicks_matches_known_sensitivity():
    print("ISF from synthetic kicks")
    edges, kicks, phases, _ = synthetic_kicks()
    shifts, _, _ = noise.kick_shifts(edges, kicks, 1.5 * PERIOD)
    isf = noise.isf_from_shifts(shifts, CHARGE, PERIOD)
    assert isf == pytest.approx(sensitivity(phases), rel=1e-3)


def test_later_edges_are_a_phase_loss():
    print("sign of the ISF")
    assert noise.isf_from_shifts([1e-12], 1e-15, 1e-9)[0] == pytest.approx(
        -2 * math.pi * 1e-3 / 1e-15)
    assert noise.isf_from_shifts([-1e-12], 1e-15, 1e-9)[0] > 0


def test_kick_phases_follow_node_rising_crossing():
    print("kick phases")
    node_rising = 0.1e-9 + PERIOD * np.arange(10)
    kicks = node_rising[[2, 5]] + np.array([0.25, 0.9]) * PERIOD
    assert noise.kick_phases(kicks, node_rising, PERIOD) == pytest.approx([0.25, 0.9])
    with pytest.raises(NoiseError, match="before the node's first"):
        noise.kick_phases([0.05e-9], node_rising, PERIOD)


def test_kicks_without_quiet_periods_fail():
    print("kicks packed too closely")
    edges, kicks, _, _ = synthetic_kicks(cycles_a_kick=4)
    with pytest.raises(NoiseError, match="undisturbed|settling"):
        noise.kick_shifts(edges, kicks, 3.9 * PERIOD)
    with pytest.raises(NoiseError, match="at least 4"):
        noise.kick_shifts(edges[:3], kicks, PERIOD)


def test_periodic_interpolation_wraps():
    print("periodic interpolation")
    value = noise.periodic_interp([0.95, 0.0, 0.05], [0.1, 0.5, 0.9], [1.0, 3.0, 2.0])
    # between 0.9 (2.0) and 1.1 (1.0)
    assert value == pytest.approx([1.75, 1.5, 1.25])


# Hajimiri-Lee conversion

def test_white_noise_of_constant_isf_by_hand():
    print("white phase noise, hand case")
    phase = np.linspace(0, 1, 8, endpoint=False)
    white = noise.white_coefficient(phase, np.full(8, 1e12), phase, np.full(8, 1e-22))
    assert white == pytest.approx(100.0)
    level = noise.dbc_per_hz(noise.phase_psd([1e6], white, 0.0))[0]
    # 100 / (2 pi 1e6)^2 / 2 = 1.2665e-12
    assert level == pytest.approx(-118.974, abs=0.005)


def test_white_noise_takes_the_rms_of_the_isf():
    print("white noise uses the mean square of the ISF")
    phase = np.linspace(0, 1, 400, endpoint=False)
    white = noise.white_coefficient(phase, 1e12 * np.cos(2 * np.pi * phase), phase,
                                    np.full(400, 1e-22))
    assert white == pytest.approx(50.0, rel=1e-3)


def test_flicker_takes_the_mean_of_isf_times_noise_amplitude():
    print("flicker upconversion, hand cases")
    phase = np.linspace(0, 1, 400, endpoint=False)
    cosine = np.cos(2 * np.pi * phase)
    flat = {"m1": np.full(400, 4e-16)}
    assert noise.flicker_coefficient(phase, 1e12 * cosine + 2e11, phase, flat) == \
        pytest.approx(4e22 * 4e-16, rel=1e-3)
    # noise amplitude (1 + cos) times sqrt(F0) gives (H / 2)^2 F0
    shaped = {"m1": 4e-16 * (1 + cosine) ** 2}
    assert noise.flicker_coefficient(phase, 1e12 * cosine, phase, shaped) == \
        pytest.approx(0.25e24 * 4e-16, rel=1e-3)
    # two devices add in power, not in amplitude
    two = {"m1": np.full(400, 4e-16), "m2": np.full(400, 4e-16)}
    assert noise.flicker_coefficient(phase, np.full(400, 1e11), phase, two) == \
        pytest.approx(2 * 1e22 * 4e-16, rel=1e-6)


def test_flicker_density_follows_its_exponent():
    print("flicker slope")
    psd_one = noise.phase_psd([1e5, 1e6], 0.0, 1.0, exponent=1.0)
    assert psd_one[0] / psd_one[1] == pytest.approx(1000.0)
    psd_low = noise.phase_psd([1e5, 1e6], 0.0, 1.0, exponent=0.8)
    assert psd_low[0] / psd_low[1] == pytest.approx(100 * 10 ** 0.8)
    assert psd_low[1] == pytest.approx(psd_one[1])
    with pytest.raises(NoiseError, match="exponent"):
        noise.phase_psd([1e6], 0.0, 1.0, exponent=2.5)


def test_frequency_noise_to_phase_noise():
    print("frequency noise to L(f)")
    psd = noise.frequency_to_phase([1e6], [100.0])
    assert noise.dbc_per_hz(psd)[0] == pytest.approx(-103.010, abs=0.005)


def test_detector_noise_by_hand():
    print("pump noise referred to ring phase")
    psd = noise.detector_phase_psd([1e-24], 92e-6, 2e-9, 50e6, 600e6)
    # 1e-24 x 0.1 / (92e-6 x 50e6)^2 x (2 pi 600e6)^2
    assert psd[0] == pytest.approx(6.7164e-14, rel=1e-4)
    with pytest.raises(NoiseError, match="charge gain"):
        noise.detector_phase_psd([1e-24], None, 2e-9, 50e6, 600e6)
    with pytest.raises(NoiseError, match="longer than the reference"):
        noise.detector_phase_psd([1e-24], 92e-6, 30e-9, 50e6, 600e6)


def test_edge_jitter_floor_by_hand():
    print("buffer jitter floor")
    floor = noise.dbc_per_hz(noise.edge_noise_floor(100e-15, 600e6))
    assert floor == pytest.approx(-156.25, abs=0.01)


# noise spectra

def write_spectrum(path, frequency, columns):
    names = ["frequency", "frequency", *columns]
    rows = np.column_stack([frequency, frequency, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row)
                                                      for row in rows) + "\n")


def test_split_noise_separates_white_and_flicker(tmp_path):
    print("white and flicker parts of a spectrum")
    frequency = np.logspace(3, 9, 61)
    flicker = 3e-16 / frequency
    thermal = np.full(61, 2e-23)
    write_spectrum(tmp_path / "n.txt", frequency, {
        "onoise_spectrum": np.sqrt(thermal + flicker),
        "onoise.m.m1.1overf": np.sqrt(flicker),
        "onoise.m.m1.id": np.sqrt(thermal)})
    frequency, total, devices = noise.read_noise(tmp_path / "n.txt", 1.0)
    white, coefficients, exponent = noise.split_noise(frequency, total, devices)
    assert white == pytest.approx(2e-23, rel=1e-3)
    assert coefficients["m.m1"] == pytest.approx(3e-16, rel=1e-3)
    assert exponent == pytest.approx(1.0, abs=1e-3)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    print("bad spectra")
    with pytest.raises(NoiseError, match="not found"):
        noise.read_noise(tmp_path / "absent.txt", 1.0)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(NoiseError, match="no spectrum"):
        noise.read_noise(tmp_path / "empty.txt", 1.0)
    (tmp_path / "wrong.txt").write_text("time v(a)\n0 1\n1 2\n2 3\n")
    with pytest.raises(NoiseError, match="not a noise spectrum"):
        noise.read_noise(tmp_path / "wrong.txt", 1.0)
    (tmp_path / "short.txt").write_text(
        "frequency onoise_spectrum\n1e3 1e-11\n1e4\n1e5 1e-11\n")
    with pytest.raises(NoiseError, match="unreadable|do not match"):
        noise.read_noise(tmp_path / "short.txt", 1.0)


def test_node_instants_on_a_trapezoid():
    print("eight instants over a node's cycle")
    time = np.linspace(0, 4 * PERIOD, 4001)
    position = np.mod(time / PERIOD, 1.0)
    # rise over 0 to 0.2, high to 0.5, fall to 0.7, low to 1, phases from mid-rise at 0.1
    wave = np.interp(position, [0, 0.2, 0.5, 0.7, 1.0], [0, 1.8, 1.8, 0, 0])
    _, phases = noise.node_instants(time, wave, 1.8, 0.5 * PERIOD)
    assert phases == pytest.approx([0.0, 0.06, 0.25, 0.44, 0.5, 0.56, 0.75, 0.94], abs=2e-3)


# measurement inputs

def test_measurement_rejects_missing_inputs(tmp_path):
    print("missing measurement inputs")
    header = tmp_path / "corner.spice"
    header.write_text(".temp 105\n")
    netlist = tmp_path / "blocks.spice"
    netlist.write_text(".subckt ring vdd vss\n.ends\n.subckt bias vdd vss\n.ends\n"
                       ".subckt gmpump vdd vss\n.ends\n")
    with pytest.raises(NoiseError, match="band"):
        noise.measure_noise(tmp_path / "run", header, netlist, 1.71, 9, 0.8, 600e6)
    with pytest.raises(NoiseError, match="vctrl"):
        noise.measure_noise(tmp_path / "run", header, netlist, 1.71, 1, None, 600e6)
    with pytest.raises(NoiseError, match="no subcircuit outbuf"):
        noise.measure_noise(tmp_path / "run", header, netlist, 1.71, 1, 0.8, 600e6)
    with pytest.raises(Exception, match="not found"):
        noise.measure_noise(tmp_path / "run", tmp_path / "absent.spice", netlist, 1.71, 1, 0.8,
                            600e6)


def test_corner_temperature_from_header(tmp_path):
    print("corner temperature")
    header = tmp_path / "corner.spice"
    header.write_text("* header\n.temp -40\n.param vdd=1.89\n")
    assert noise.corner_temperature(header) == pytest.approx(233.15)
    header.write_text("* header\n.param vdd=1.89\n")
    with pytest.raises(NoiseError, match="no .temp"):
        noise.corner_temperature(header)


def test_instance_needs_every_port():
    print("block instance by port name")
    text = ".subckt gmpump vdd vss en ibias holdp holdn pulse vctrl\n.ends\n"
    line = noise.instance(text, "gmpump", "xg", {"vdd": "vdd", "vss": "vss", "en": "en",
                                                 "ibias": "ib", "holdp": "hp", "holdn": "hn",
                                                 "pulse": "p", "vctrl": "out", "gain0": "g0"})
    assert line == "xg vdd vss en ib hp hn p out gmpump"
    with pytest.raises(NoiseError, match="port\\(s\\) pulse"):
        noise.instance(text, "gmpump", "xg", {"vdd": "a", "vss": "b", "en": "c", "ibias": "d",
                                              "holdp": "e", "holdn": "f", "vctrl": "g"})


# sampling instant and sampler

def test_stage_timing_by_hand():
    print("one stage's output noise as timing noise")
    frequency = np.logspace(3, 11, 81)
    flicker = {"m.m1": 1e-10 / frequency}
    white = np.where(frequency < 1e9, 1e-16, 0.0)
    psd, white_s2 = noise.stage_timing(frequency, white + flicker["m.m1"], flicker, 1e10, 50e6)
    expected_white = noise.integrated(frequency, white) / 1e20
    assert white_s2 == pytest.approx(expected_white, rel=1e-9)
    assert psd[0] == pytest.approx(1e-13 / 1e20 + expected_white / 25e6, rel=1e-9)
    doubled, _ = noise.stage_timing(frequency, white + flicker["m.m1"], flicker, 2e10, 50e6)
    assert doubled == pytest.approx(psd / 4, rel=1e-9)
    with pytest.raises(NoiseError, match="slope"):
        noise.stage_timing(frequency, white, {}, 0.0, 50e6)


def test_edge_slopes_pick_the_first_crossing_after_a_time():
    print("slope and direction of each node's first crossing")
    time = np.linspace(0, 10e-9, 10001)
    late_fall = np.interp(time, [0, 4e-9, 4.2e-9, 10e-9], [1.8, 1.8, 0, 0])
    early_rise = np.interp(time, [0, 3e-9, 3.1e-9, 6e-9, 6.5e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    found = noise.edge_slopes(time, {"a": late_fall, "b": early_rise}, 1.8, 1e-9)
    assert found["a"]["direction"] == "falling"
    assert found["a"]["slope"] == pytest.approx(9e9, rel=1e-3)
    assert found["a"]["time"] == pytest.approx(4.1e-9, abs=2e-12)
    assert found["b"]["direction"] == "rising"
    assert found["b"]["slope"] == pytest.approx(18e9, rel=1e-3)
    later = noise.edge_slopes(time, {"b": early_rise}, 1.8, 4e-9)["b"]
    assert later["direction"] == "falling" and later["slope"] == pytest.approx(3.6e9, rel=1e-3)
    with pytest.raises(NoiseError, match="does not cross"):
        noise.edge_slopes(time, {"a": late_fall}, 1.8, 5e-9)


def test_kt_over_c_lag_by_hand():
    print("kT/C on both hold capacitors as lag")
    lag, slope = noise.kt_over_c_lag(300.0, 100e-15, 1e-4, 1e-9, 2e-4)
    assert slope == pytest.approx(2e9)
    assert lag == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 100e-15) / 2e9, rel=1e-9)
    assert noise.kt_over_c_lag(300.0, 200e-15, 1e-4, 1e-9, 2e-4)[0] == pytest.approx(
        lag / math.sqrt(2), rel=1e-9)
    for bad in ((300.0, 0.0, 1e-4, 1e-9, 2e-4), (300.0, 100e-15, None, 1e-9, 2e-4),
                (300.0, 100e-15, 1e-4, -1e-9, 2e-4)):
        with pytest.raises(NoiseError, match="kT/C needs"):
            noise.kt_over_c_lag(*bad)


def test_lag_to_ring_by_hand():
    print("lag noise as ring phase noise")
    assert noise.lag_to_ring([1e-30], 600e6)[0] == pytest.approx(1e-30 * (2 * math.pi * 600e6) ** 2)


def test_pump_transconductance_from_the_log(tmp_path):
    print("pump transconductance from printed currents")
    (tmp_path / "sources.log").write_text("pump_below_a = -2.5e-07\npump_above_a = 2.5e-07\n")
    assert noise.pump_transconductance(tmp_path) == pytest.approx(5e-5)
    (tmp_path / "sources.log").write_text("pump_above_a = 2.5e-07\n")
    with pytest.raises(NoiseError, match="pump_below_a not printed"):
        noise.pump_transconductance(tmp_path)
    (tmp_path / "sources.log").write_text("pump_below_a = 1e-7\npump_above_a = 1e-7\n")
    with pytest.raises(NoiseError, match="does not move"):
        noise.pump_transconductance(tmp_path)


def test_sampling_sources_pass_the_sampled_closed_loop():
    print("pulser lag noise through the sampled closed loop")
    params = load_params(Path(__file__).parent / "cases" / "model" / "tt_ratio12.json")
    loop = SamplingLoopGain.from_params(params)
    params["noise"]["pulser_l_dbc_hz"] = [[1e3, -130.0], [1e8, -130.0]]
    result = jitter(loop, params)
    f = np.logspace(4, math.log10(25e6), 20000)
    power = np.trapezoid(2e-13 * np.abs(sampled_closed_loop(f, loop)) ** 2, f)
    expected = math.sqrt(power) / (2 * math.pi * 600e6) * 1e12
    assert result["by_source_ps"]["pulser"] == pytest.approx(expected, rel=2e-3)
    assert "sampler" not in result["by_source_ps"]
    params["noise"]["pulser_l_dbc_hz"] = [[1e3, -124.0], [1e8, -124.0]]
    louder = jitter(loop, params)["by_source_ps"]["pulser"]
    assert louder == pytest.approx(expected * 10 ** (6 / 20), rel=2e-3)
