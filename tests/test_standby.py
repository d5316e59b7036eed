"""Standby pin timeline and relock figures"""

import importlib.util
import json
import math
import shutil
import sys

import numpy as np
import pytest
from pathlib import Path

from pll.measure import MeasurementError
from pll.standby import (MOVING_PINS, held_change, nudge_enabled, nudge_periods, pin_timeline,
                         registered_nudge, relock, relock_time, restart_lag, settled_lag,
                         standby_pins)

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 600e6
T_REF = 20e-9

spec = importlib.util.spec_from_file_location("standby_bench", ROOT / "benches" / "standby.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# timeline

def test_timeline_order_of_entry_and_exit():
    print("hold switch first, ring and detector a period later; all back on the exit edge")
    pins = pin_timeline(2, 10, 6)
    lock, hold, standby, exit_edge = pins[1], pins[2], pins[3], pins[12]
    assert (lock["c1_hold"], lock["ring_en"], lock["sspd_en"]) == (0, 1, 1)
    assert (hold["c1_hold"], hold["ring_en"], hold["sspd_en"]) == (1, 1, 1)
    assert (standby["c1_hold"], standby["ring_en"], standby["sspd_en"], standby["bias_en"]) == (1, 0, 0, 1)
    assert pins[11]["c1_hold"] == 1 and pins[11]["ring_en"] == 0
    assert (exit_edge["c1_hold"], exit_edge["ring_en"], exit_edge["sspd_en"]) == (0, 1, 1)
    assert all(row["div_en"] == 0 and row["fll_en"] == 0 and row["preset"] == 0 for row in pins)


def test_nudge_follows_quad_three_periods_late():
    print("quad wrong at the first and third samples after exit raises nudge on X + 4 and X + 6")
    quads = [0, 1, 0, 1, 1]
    pins = [standby_pins(k, 10, quads)["nudge"] for k in range(10, 20)]
    assert pins == [0, 0, 0, 0, 1, 0, 1, 0, 0, 0]
    assert nudge_periods(10, quads) == [14, 16]
    assert standby_pins(0, 10, quads)["nudge"] == 0


def test_register_chain_gives_the_timeline_nudge():
    print("two synchroniser flops, the valid gate and the output register against the timeline")
    generator = np.random.default_rng(5)
    for _ in range(20):
        quads = [int(q) for q in generator.integers(0, 2, 30)]
        for k in range(-4, 10 + 34):
            assert registered_nudge(k, 10, quads) == standby_pins(k, 10, quads)["nudge"], k
    assert [nudge_enabled(k, 10) for k in range(11, 15)] == [0, 0, 1, 1]


def test_register_chain_catches_a_shifted_sample():
    quads = [1, 0, 1, 1, 1, 1]
    late = [registered_nudge(k + 1, 10, quads) for k in range(10, 20)]
    assert late != [standby_pins(k, 10, quads)["nudge"] for k in range(10, 20)]


def test_timeline_rejects_a_standby_too_short():
    with pytest.raises(ValueError):
        standby_pins(0, 1)


# relock figures

def test_relock_time_of_a_known_record():
    print("a lag that decays from 200 ps and stays within 50 ps of 10 ps from the ninth sample on")
    times = 100e-9 + T_REF * np.arange(1, 21)
    lags = 10e-12 + 190e-12 * 0.7 ** np.arange(20)
    first_inside = int(np.flatnonzero(np.abs(lags - 10e-12) <= 50e-12)[0])
    assert first_inside == 4
    assert relock_time(times, lags, 100e-9, 10e-12, 50e-12) == pytest.approx((first_inside + 1) * T_REF)
    assert relock_time(times, -lags + 20e-12, 100e-9, 10e-12, 50e-12) == pytest.approx(5 * T_REF)


def test_relock_time_counts_a_late_excursion():
    lags = np.full(20, 10e-12)
    lags[12] = 70e-12
    times = T_REF * np.arange(1, 21)
    assert relock_time(times, lags, 0.0, 10e-12, 50e-12) == pytest.approx(14 * T_REF)


def test_relock_time_fails_without_relock_or_with_bad_input():
    times = T_REF * np.arange(1, 11)
    with pytest.raises(MeasurementError, match="no relock"):
        relock_time(times, np.full(10, 80e-12), 0.0, 0.0, 50e-12)
    with pytest.raises(MeasurementError):
        relock_time(times[:5], np.zeros(10), 0.0, 0.0, 50e-12)
    with pytest.raises(MeasurementError):
        relock_time(times, np.zeros(10), 0.5 * T_REF * 3, 0.0, 50e-12)
    with pytest.raises(MeasurementError):
        relock_time(times, [0.0] * 9 + [math.nan], 0.0, 0.0, 50e-12)


def test_settled_lag_needs_a_quiet_tail():
    lags = np.concatenate((np.linspace(300e-12, 20e-12, 10), np.full(6, 12e-12) + 1e-12 * np.arange(6)))
    assert settled_lag(lags, 6, 10e-12) == pytest.approx(14.5e-12)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_lag(lags, 12, 10e-12)
    with pytest.raises(MeasurementError):
        settled_lag(lags[:3], 6, 10e-12)


def test_restart_lag_folds_and_keeps_its_sign():
    print("a first sample 100 ps late of a -12 ps lock point, and one 1.6 ns late, which is 67 ps early")
    assert restart_lag(88e-12, -12e-12, PERIOD) == pytest.approx(100e-12)
    assert restart_lag(-112e-12, -12e-12, PERIOD) == pytest.approx(-100e-12)
    assert restart_lag(1.6e-9, 0.0, PERIOD) == pytest.approx(1.6e-9 - PERIOD)
    with pytest.raises(MeasurementError):
        restart_lag(math.nan, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        restart_lag(0.0, 0.0, -PERIOD)


def test_relock_of_a_loop_that_returns_to_its_lock_lag():
    print("restart 400 ps late of a -13 ps lock lag, decaying back with a 60 ns time constant")
    times = 100e-9 + T_REF * np.arange(1, 61)
    lags = -13e-12 + 400e-12 * np.exp(-(times - 100e-9) / 60e-9)
    found = relock(times, lags, 100e-9, -15e-12, PERIOD)
    inside = np.flatnonzero(np.abs(lags - found["settled_s"]) <= 50e-12)[0]
    assert found["relock_s"] == pytest.approx(times[inside] - 100e-9)
    assert found["restart_s"] == pytest.approx(lags[0] + 13e-12, abs=1e-12)
    early = relock(times, -lags - 26e-12, 100e-9, -15e-12, PERIOD)
    assert early["restart_s"] == pytest.approx(-found["restart_s"], abs=1e-12)


def test_relock_fails_for_a_free_running_ring():
    print("a ring 300 ppm fast drifts 6 ps a sample; one at the right rate holds its restart lag")
    times = 100e-9 + T_REF * np.arange(1, 61)
    drifting = -300e-12 - 300e-6 * PERIOD * 12 * np.arange(60)
    with pytest.raises(MeasurementError, match="not settled"):
        relock(times, drifting, 100e-9, -13e-12, PERIOD)
    parked = np.full(60, 287e-12)
    with pytest.raises(MeasurementError, match="not relocked"):
        relock(times, parked, 100e-9, -13e-12, PERIOD)
    with pytest.raises(MeasurementError, match="not relocked"):
        relock(times, parked - PERIOD / 2, 100e-9, -13e-12, PERIOD)


def test_relock_across_the_fold_of_the_period():
    print("a lock lag near half the ring period, where lags fold from +833 to -833 ps")
    times = T_REF * np.arange(1, 41)
    lags = 830e-12 + 100e-12 * 0.4 ** np.arange(40)
    lags[-20::2] += 6e-12
    folded = (lags + PERIOD / 2) % PERIOD - PERIOD / 2
    found = relock(times, folded, 0.0, 830e-12 - PERIOD, PERIOD)
    assert found["relock_s"] == pytest.approx(2 * T_REF)
    assert found["restart_s"] == pytest.approx(100e-12 - 3e-12, abs=1e-13)


def test_relock_rejects_bad_input():
    times = T_REF * np.arange(1, 41)
    with pytest.raises(MeasurementError):
        relock(times, np.zeros(40), 0.0, math.nan, PERIOD)
    with pytest.raises(MeasurementError):
        relock(times, np.zeros(40), 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        relock(times, "garbled", 0.0, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        relock(times, np.zeros(10), 0.0, 0.0, PERIOD)


def test_held_change_of_a_ramp():
    print("a node falling 2 mV over 10 us")
    time = np.linspace(0, 12e-6, 121)
    voltage = 0.76 - 200.0 * np.clip(time - 1e-6, 0, None)
    assert held_change(time, voltage, 1e-6, 11e-6) == pytest.approx(-2e-3)
    with pytest.raises(MeasurementError):
        held_change(time, voltage, 1e-6, 13e-6)
    with pytest.raises(MeasurementError):
        held_change(time[::-1], voltage, 1e-6, 11e-6)


# bench records

def pin_record(rows, rises, vdd=1.8):
    """Pin waveforms that hold each row's levels from its edge on, sampled every 0.5 ns."""
    time = np.arange(0.0, rises[-1] + T_REF, 0.5e-9)
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, len(rows) - 1)
    return {"time": time, **{pin: vdd * np.array([rows[k][pin] for k in index], dtype=float)
                             for pin in MOVING_PINS}}


def test_pin_check_passes_the_timeline_and_catches_a_late_nudge():
    print("pins of a 10-period standby with quad wrong at the first sample after exit")
    rises = T_REF * np.arange(30)
    rows = pin_timeline(5, 10, 15, [0, 1, 1])
    checked, wrong = bench.pin_mismatches(pin_record(rows, rises), 1.8, rises, rows, range(30))
    assert checked == 4 * 30 and wrong == []
    late = [dict(row) for row in rows]
    late[19]["nudge"], late[20]["nudge"] = 0, 1
    _, wrong = bench.pin_mismatches(pin_record(late, rises), 1.8, rises, rows, range(30))
    assert [(k, pin) for k, pin, _, _ in wrong] == [(19, "nudge"), (20, "nudge")]


def ring_record(frequency, lag, stop=220e-9, vdd=1.8):
    """Reference and ring taps whose ring edge lags the first reference edge by lag."""
    time = np.arange(0.0, stop, 2e-12)
    ref = np.where((time % T_REF) < T_REF / 2, vdd, 0.0) * (time > 1e-9)
    phase = 2 * np.pi * frequency * (time - T_REF - lag)
    return {"time": time, "ref": ref, "x1.ph0": vdd / 2 + vdd / 2 * np.sin(phase),
            "x1.ph180": vdd / 2 - vdd / 2 * np.sin(phase), "quad": np.full(time.size, vdd)}


def test_lock_before_standby_of_a_locked_ring_and_of_one_off_frequency():
    print("a ring exactly at 600 MHz 13 ps late, and one 0.5 MHz fast, which drifts 17 ps a period")
    locked = ring_record(600e6, -13e-12)
    found = bench.lock_before_standby(locked, 1.8, PERIOD, 19e-9, 200e-9, -5e-12)
    assert found == pytest.approx(-13e-12, abs=0.5e-12)
    with pytest.raises(bench.BenchError, match="not in lock"):
        bench.lock_before_standby(ring_record(600.5e6, -13e-12), 1.8, PERIOD, 19e-9, 200e-9, -5e-12)
    with pytest.raises(bench.BenchError, match="not in lock"):
        bench.lock_before_standby(locked, 1.8, PERIOD, 19e-9, 200e-9, -80e-12)
    wrong = ring_record(600e6, -13e-12)
    wrong["quad"][wrong["time"] > 150e-9] = 0.0
    with pytest.raises(bench.BenchError, match="quad wrong"):
        bench.lock_before_standby(wrong, 1.8, PERIOD, 19e-9, 200e-9, -5e-12)


def test_final_state_needs_a_whole_raw_file(tmp_path):
    with pytest.raises(bench.BenchError, match="no final state"):
        bench.final_state(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                       "\t2\tv(b)\tvoltage\nValues:\n 0\t0\n\t1\n")
    with pytest.raises(bench.BenchError, match="values for 3 vectors"):
        bench.final_state(garbled)
    whole = tmp_path / "whole.raw"
    whole.write_text("Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     "\t2\tv(m.x1.m1#body)\tvoltage\nValues:\n 0\t0\n\t1\n\t2\n 1\t5e-9\n\t0.5\n\t3\n")
    assert bench.final_state(whole) == {"v(a)": 0.5}


# the RTL against the timeline

@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    from cocotb_tools.runner import get_runner

    folder = tmp_path_factory.mktemp("standby_pins")
    record = folder / "standby_pins.json"
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_ctrl",
                 build_dir=folder / "build", timescale=("1ns", "1ps"), build_args=["-g2012"],
                 always=True, log_file=folder / "build.log")

    # the runner hands its own module path to the simulator
    added = [str(ROOT), str(ROOT / "tests" / "logic")]
    sys.path[:0] = added
    try:
        runner.test(test_module="standby_pins", hdl_toplevel="pll_ctrl", build_dir=folder / "build",
                    test_dir=folder / "build", results_xml=str(folder / "results.xml"),
                    log_file=folder / "test.log",
                    extra_env={"STANDBY_PINS": str(record), "LOGIC_RESULTS": str(folder / "cases"),
                               "PYTHONDONTWRITEBYTECODE": "1"})
    finally:
        del sys.path[:len(added)]
    if not record.exists():
        pytest.fail(f"the cocotb run wrote no record, see {folder / 'test.log'}")
    return json.loads(record.read_text())


@pytest.mark.parametrize("cycle", ["own_restart", "half_period_off"])
def test_rtl_pins_follow_the_timeline(recorded, cycle):
    rows = recorded[cycle]
    held = [row["pins"]["c1_hold"] for row in rows]
    hold_edge = held.index(1)
    exit_edge = hold_edge + held[hold_edge:].index(0)
    quads = [row["quad"] for row in rows[exit_edge + 1:]]
    print(f"{cycle}: hold on period {hold_edge}, exit on period {exit_edge}, quad after exit {quads[:12]}")
    for k, row in enumerate(rows):
        wanted = standby_pins(k - hold_edge, exit_edge - hold_edge, quads)
        for name, level in wanted.items():
            assert row["pins"][name] == level, f"{name} in period {k - hold_edge} from the hold edge"
    if cycle == "half_period_off":
        assert nudge_periods(exit_edge - hold_edge, quads), "the wrong restart raised no nudge"
        assert any(row["pins"]["nudge"] for row in rows[exit_edge:])
    assert set(MOVING_PINS) <= set(rows[0]["pins"])
