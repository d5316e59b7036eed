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
