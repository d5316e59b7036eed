"""Closed-loop bench start and run length"""

import importlib.util
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

T_REF = loop.T_REF
RING_PERIOD = 1 / 600e6


def test_first_sample_finds_the_wanted_lag():
    print("reference placed for a 250 ps lag")
    ring = 3.1e-9 + RING_PERIOD * np.arange(200)
    rises = loop.reference_rises(ring, 140e-9, 250e-12, 60e-12, 300e-9)
    pin = rises + 60e-12
    first = pin[np.argmin(np.abs(pin - 140e-9))]
    nearest = ring[np.argmin(np.abs(ring - first))]
    assert nearest - first == pytest.approx(250e-12, abs=1e-15)
    assert np.allclose(np.diff(rises), T_REF)


def test_negative_lag_places_the_reference_after_the_ring():
    print("reference placed for a -250 ps lag")
    ring = 3.1e-9 + RING_PERIOD * np.arange(200)
    rises = loop.reference_rises(ring, 140e-9, -250e-12, 0.0, 300e-9)
    first = rises[np.argmin(np.abs(rises - 140e-9))]
    nearest = ring[np.argmin(np.abs(ring - first))]
    assert nearest - first == pytest.approx(-250e-12, abs=1e-15)


def test_reference_covers_the_run():
    print("reference edges from the start to the stop")
    ring = 3.1e-9 + RING_PERIOD * np.arange(200)
    rises = loop.reference_rises(ring, 140e-9, 0.0, 0.0, 1.5e-6)
    assert rises[0] > 0 and rises[0] < T_REF + 2e-9
    assert rises[-1] >= 1.5e-6


def run_settling_control(folder, drift_ppm, decay_s):
    """A run of the settling control on ideal taps: a lag that decays, or a frequency offset."""
    f_ring = 400e6 * (1 + drift_ppm * 1e-6)
    phase = f"{100e-12 * 400e6:.6g}*exp(-time/{decay_s:.6g})"
    angle = f"2*pi*({f_ring:.12g}*time + {phase})"
    control = loop.settling_control(1 / 400e6 / 50, 3.0e-6, 1 / 400e6, 0.9, 1.0e-6)
    deck = ["* settling control on ideal taps",
            "vref ref 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)",
            f"bph0 ph0 0 V = 0.9 + 0.9*sin({angle})",
            f"bph180 ph180 0 V = 0.9 - 0.9*sin({angle})",
            "bringdiff ringdiff 0 V = v(ph0) - v(ph180)",
            "rload ringdiff 0 1meg", ".options method=trap", ".control",
            "set wr_singlescale", *control, "wrdata end.txt v(ringdiff)", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return float(np.loadtxt(folder / "end.txt", skiprows=0)[-1, 0])


def test_settling_run_ends_once_settled(tmp_path):
    print("a lag that decays from 100 ps with 200 ns ends the run at the 2 us check")
    # drift over the last window 0.2 ps at 1.75 us but 0.7 ps a check earlier, so 2.0 us
    end = run_settling_control(tmp_path, 0.0, 200e-9)
    assert end == pytest.approx(2.0e-6, abs=0.01e-6)


def test_drifting_ring_runs_to_the_end(tmp_path):
    print("a ring 5 ppm off never ends the run early")
    end = run_settling_control(tmp_path, 5.0, 200e-9)
    assert end == pytest.approx(3.0e-6, abs=1e-9)


def test_double_crossing_counts_once():
    print("a kick that bends the crossing back")
    period = 1 / 600e6
    edges = np.array([0.0, period, period + 3e-12, 2 * period, 3 * period])
    kept = loop.single_crossings(edges, period)
    assert np.allclose(kept, [0.0, period, 2 * period, 3 * period])


def test_settle_time_is_the_last_excursion():
    print("settling of a decaying error")
    time = np.arange(100) * T_REF
    error = 200e-12 * np.exp(-time / 200e-9)
    expected = time[np.flatnonzero(np.abs(error) > 1e-12)[-1] + 1]
    assert loop.settle_time(time, error) == pytest.approx(expected)
    assert loop.settle_time(time, -error) == pytest.approx(expected)


def test_unsettled_model_fails():
    print("a model that never settles")
    time = np.arange(50) * T_REF
    with pytest.raises(loop.BenchError, match="does not settle"):
        loop.settle_time(time, np.full(50, 5e-12))


def test_table_code_reads_band_and_ratio(tmp_path):
    print("gain table lookup")
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"codes": {"8": [0, 1, 2, 3, 4, 5, 6, 7],
                                          "12": [7, 6, 5, 4, 3, 2, 1, 0]}}))
    assert loop.table_code(2, 8, path) == 2
    assert loop.table_code(2, 12, path) == 5


@pytest.mark.parametrize("text, message", [(None, "not found"), ("{}", "no code"),
                                           ('{"codes": {"8": [1]}}', "no code")])
def test_table_code_fails_clearly(tmp_path, text, message):
    print("gain table missing or short")
    path = tmp_path / "table.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loop.BenchError, match=message):
        loop.table_code(3, 8, path)


# Model against the runs

def model_case():
    return json.loads((ROOT / "tests" / "cases" / "model" / "tt_ratio12.json").read_text())


def filter_waveform(params, charge, first_sample, second_sample):
    """vctrl of the model filter with one pulse of the given charge after the first sample."""
    network = loop.sampled_model.Filter.from_params(params)
    delay = params["detector"]["pulse_delay_s"]
    width = params["detector"]["pulse_width_s"]
    time = np.linspace(0.0, second_sample + 1e-9, 4001)
    vctrl = []
    for t in time:
        v2, v1 = 0.8, 0.8
        start = first_sample + delay
        if t <= start:
            vctrl.append(v2)
            continue
        v2, v1 = network.advance(v2, v1, charge / width, min(t - start, width))
        if t > start + width:
            v2, v1 = network.advance(v2, v1, 0.0, t - start - width)
        vctrl.append(v2)
    return time, np.array(vctrl)


@pytest.mark.parametrize("charge", [12e-15, -5e-15])
def test_first_pulse_charge_known_answer(charge):
    print(f"first pulse of {charge * 1e15:+.0f} fC read back from vctrl")
    params = model_case()
    time, vctrl = filter_waveform(params, charge, 40e-9, 60e-9)
    found = loop.first_pulse_charge(time, vctrl, 40e-9, 60e-9, params)
    assert found == pytest.approx(charge, rel=0.01)


def test_first_pulse_charge_garbled():
    print("first pulse from a garbled or short waveform")
    params = model_case()
    time, vctrl = filter_waveform(params, 10e-15, 40e-9, 60e-9)
    vctrl[100] = np.nan
    with pytest.raises(loop.BenchError):
        loop.first_pulse_charge(time, vctrl, 40e-9, 60e-9, params)
    with pytest.raises(loop.BenchError):
        loop.first_pulse_charge(time[:10], vctrl[:10], 40e-9, 60e-9, params)


def test_correction_slope_known_answer():
    print("correction slope of 0.1 mV/ps with an offset, both signs of lag")
    error = np.array([5.0, 10.0, -20.0, 30.0, 40.0]) * 1e-12
    steps = 0.1e-3 * (error * 1e12) - 0.5e-3
    steps[0] = 9.0
    judged = slice(1, 5)
    assert loop.correction_slope(error, steps, judged) == pytest.approx(1e8)
    assert loop.correction_slope(-error, -steps, judged) == pytest.approx(1e8)
    assert loop.correction_slope(-error, steps, judged) == pytest.approx(-1e8)
    with pytest.raises(loop.BenchError):
        loop.correction_slope(error, steps[:3], judged)
    with pytest.raises(loop.BenchError):
        loop.correction_slope(error * np.nan, steps, judged)
    with pytest.raises(loop.BenchError):
        loop.correction_slope(np.full(5, 20e-12), steps, judged)


def test_model_check_follows_the_filter():
    print("model check: a filter that settles before the read point gives charge over C1 + C2")
    params = model_case()
    params["filter"].update(r_ohm=1e3, c1_f=100e-12, c2_f=0.1e-12)
    params["detector"]["first_pulse_fc"] = 0.0
    code = int(params["detector"]["gain_code"])
    lags = np.array([40.0, 30.0, -20.0, 25.0, 60.0, -45.0, 10.0]) * 1e-12
    middles = loop.model_check(params, code, lags)
    model = loop.sampled_model.SamplingLoop(params, gain_code=code)
    expected = model.scale * model.detector.charge(lags[1:]) / 100.1e-12
    assert np.allclose(np.diff(middles), expected, rtol=2e-3)
    with pytest.raises(loop.BenchError):
        loop.model_check(params, code, lags[:1])
    with pytest.raises(loop.BenchError):
        loop.model_check(params, code, lags * np.nan)


def test_check_agreement_known_answer():
    print("check agreement: steps twice the model's read 100 %, half the model's 50 %")
    params = model_case()
    params["filter"].update(r_ohm=1e3, c1_f=100e-12, c2_f=0.1e-12)
    params["detector"]["first_pulse_fc"] = 0.0
    code = int(params["detector"]["gain_code"])
    lags = np.array([40.0, 30.0, 45.0, 25.0, 60.0, 35.0, 50.0]) * 1e-12
    steps = np.diff(loop.model_check(params, code, lags))
    for factor, share in ((2.0, 100.0), (0.5, 50.0)):
        check = {"first_error_s": lags[0], "error_s": lags[1:], "step_v": steps * factor,
                 "judged": slice(2, 6)}
        assert loop.check_agreement(check, params, code)["agreement_pct"] == pytest.approx(share)


def test_ring_offset_takes_out_the_pull_in():
    print("ring offset: a walk made by vctrl alone reads zero, a slow ring reads its offset")
    frequency, kvco, lock = 600e6, 360e6, 0.8
    vctrl = np.array([0.8010, 0.8008, 0.8005, 0.8003, 0.8001])
    walks = -kvco * (vctrl - lock) / frequency * T_REF
    lags = 100e-12 + np.concatenate(([0.0], np.cumsum(walks)))
    assert loop.ring_offset_ppm(lags, vctrl, lock, kvco, frequency) == pytest.approx(0.0, abs=1e-6)
    slow = lags + 200e-6 * T_REF * np.arange(lags.size)
    assert loop.ring_offset_ppm(slow, vctrl, lock, kvco, frequency) == pytest.approx(200.0, rel=1e-6)
    fast = lags - 300e-6 * T_REF * np.arange(lags.size)
    assert loop.ring_offset_ppm(fast, vctrl, lock, kvco, frequency) == pytest.approx(-300.0, rel=1e-6)
    with pytest.raises(loop.BenchError):
        loop.ring_offset_ppm(lags, vctrl[:3], lock, kvco, frequency)
    with pytest.raises(loop.BenchError):
        loop.ring_offset_ppm(lags, vctrl * np.nan, lock, kvco, frequency)
