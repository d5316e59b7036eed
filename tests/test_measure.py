"""Loop measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from pll.measure import (MeasurementError, crossings, lock_flags, main, mean_frequency,
                         measure_file, measure_lock, phase_errors,
                         print_figures, read_wrdata, settling)

CASES = Path(__file__).parent / "cases"
REF_PERIOD = 20e-9
FIRST_EDGE = 10.0037e-9
RING_HALF_PERIOD_PS = 1e12 / 600e6 / 2


def build_waves(delay, ratio=12, ppm=0.0, duration=2e-6, step=20e-12):
    """Trapezoid 50 MHz reference and sine ring taps lagging it by delay(t)."""
    time = np.arange(0.0, duration + step / 2, step)

    # shape the reference with 100 ps edges, mid-rise at each reference edge
    edge = 100e-12
    position = (time - FIRST_EDGE + edge / 2) % REF_PERIOD
    ref = np.interp(position, [0, edge, REF_PERIOD / 2, REF_PERIOD / 2 + edge, REF_PERIOD],
                    [0, 1.8, 1.8, 0, 0])

    # make ph0 - ph180 fall through zero delay(t) after each reference edge
    frequency = ratio / REF_PERIOD * (1 + ppm * 1e-6)
    phase = 2 * np.pi * frequency * (time - delay(time) - FIRST_EDGE)
    ph0 = 0.9 - 0.6 * np.sin(phase)
    ph180 = 0.9 + 0.6 * np.sin(phase)
    return time, ref, ph0, ph180


def constant(value):
    return lambda time: np.full_like(time, value)


def decaying(start, tau, final=0.0):
    return lambda time: final + start * np.exp(-time / tau)


# edge extraction

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.5, -0.5])
    assert crossings(time, signal, 0.25, "rising") == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, "falling") == pytest.approx([3.25])
    assert crossings(time, signal, 0.75, "falling") == pytest.approx([2.5])


def test_crossings_never_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="ref never crosses 0.9 V rising"):
        crossings(time, np.full(11, 0.3), 0.9, "rising", name="ref")


def test_crossings_rejects_unknown_direction():
    with pytest.raises(ValueError, match="direction"):
        crossings([0, 1], [0, 1], 0.5, "up")


# nearest ring edge and sign

def test_nearest_edge_earlier_closer():
    _, errors = phase_errors([10e-9], [9.97e-9, 10.05e-9])
    assert errors == pytest.approx([-30.0])


def test_nearest_edge_later_closer():
    _, errors = phase_errors([10e-9], [9.95e-9, 10.03e-9])
    assert errors == pytest.approx([30.0])


def test_reference_edges_outside_ring_edges_dropped():
    times, errors = phase_errors([1e-9, 10e-9, 30e-9], [9.95e-9, 10.03e-9, 20e-9])
    assert times == pytest.approx([10e-9])
    assert errors == pytest.approx([30.0])


def test_lagging_ring_gives_positive_error():
    figures = measure_lock(*build_waves(constant(80e-12)))
    assert figures["final_error_ps"] == pytest.approx(80.0, abs=0.2)
    assert figures["initial_error_ps"] == pytest.approx(80.0, abs=0.2)
    assert figures["locked"] == 1


def test_leading_ring_gives_negative_error():
    figures = measure_lock(*build_waves(constant(-80e-12)))
    assert figures["final_error_ps"] == pytest.approx(-80.0, abs=0.2)
    assert figures["locked"] == 1


def test_rising_crossing_differs_from_falling():
    waves = build_waves(constant(80e-12))
    falling = measure_lock(*waves, direction="falling")
    rising = measure_lock(*waves, direction="rising")
    assert falling["final_error_ps"] == pytest.approx(80.0, abs=0.2)
    assert rising["final_error_ps"] == pytest.approx(80.0 - RING_HALF_PERIOD_PS, abs=0.2)


# settling

def test_decaying_error_settles_at_known_cycle():
    figures = measure_lock(*build_waves(decaying(80e-12, 200e-9)))

    # 80 exp(-t/200 ns) first falls below 20 ps between the edges at 270 ns and 290 ns
    assert figures["settle_ns"] == pytest.approx(FIRST_EDGE * 1e9 + 280.0, abs=0.01)
    assert figures["initial_error_ps"] == pytest.approx(80.0 * np.exp(-FIRST_EDGE / 200e-9), abs=0.2)
    assert figures["final_error_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["locked"] == 1


def test_settling_is_judged_against_final_value():
    figures = measure_lock(*build_waves(decaying(80e-12, 200e-9, final=30e-12)))
    assert figures["final_error_ps"] == pytest.approx(30.0, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(FIRST_EDGE * 1e9 + 280.0, abs=0.01)


def test_ringing_error_is_not_locked():
    figures = measure_lock(*build_waves(lambda time: 40e-12 * np.cos(2 * np.pi * time / 250e-9)))
    assert figures["window_spread_ps"] == pytest.approx(40.0, abs=3.0)
    assert abs(figures["final_error_ps"]) < 5.0
    assert abs(figures["freq_error_ppm"]) < 100.0
    assert figures["locked"] == 0


def test_large_static_error_is_not_locked():
    figures = measure_lock(*build_waves(constant(150e-12)))
    assert figures["final_error_ps"] == pytest.approx(150.0, abs=0.2)
    assert figures["window_spread_ps"] < 1.0
    assert figures["locked"] == 0


@pytest.mark.parametrize("first, second, settle_ns", [
    (50.0, 25.0, 820.0), (25.0, 50.0, 820.0), (50.0, 15.0, 220.0), (15.0, 50.0, 820.0)])
def test_latest_excursion_sets_settling(first, second, settle_ns):
    times = np.arange(100) * REF_PERIOD
    errors = np.zeros(100)
    errors[10] = first
    errors[40] = second
    figures = settling(times, errors, t_end=2e-6)
    assert figures["settle_ns"] == pytest.approx(settle_ns)


def test_error_outside_tolerance_at_end_never_settles():
    times = np.arange(100) * REF_PERIOD
    errors = np.zeros(100)
    errors[-1] = 40.0
    assert settling(times, errors, t_end=2e-6)["settle_ns"] == pytest.approx(2000.0)


@pytest.mark.parametrize("high, low", [(25.0, -15.0), (-15.0, 25.0)])
def test_window_spread_takes_worst_deviation(high, low):
    times = np.arange(100) * REF_PERIOD
    errors = np.full(100, 10.0)
    errors[80] = high
    errors[90] = low
    figures = settling(times, errors, t_end=2e-6)
    final = (23 * 10.0 + 25.0 - 15.0) / 25
    assert figures["final_error_ps"] == pytest.approx(final)
    assert figures["window_spread_ps"] == pytest.approx(final + 15.0)


def test_window_spread_takes_worst_positive_deviation():
    times = np.arange(100) * REF_PERIOD
    errors = np.full(100, 10.0)
    errors[80] = 45.0
    errors[90] = -5.0
    figures = settling(times, errors, t_end=2e-6)
    final = (23 * 10.0 + 45.0 - 5.0) / 25
    assert figures["window_spread_ps"] == pytest.approx(45.0 - final)


def test_settling_needs_cycles_in_window():
    with pytest.raises(MeasurementError, match="fewer than two reference cycles"):
        settling([0.0, 20e-9], [1.0, 1.0], t_end=2e-6)


# frequency

def test_mean_frequency_counts_periods():
    edges = np.arange(0, 2e-6, 1 / 600e6)
    assert mean_frequency(edges, t_end=2e-6) == pytest.approx(600e6, rel=1e-9)
    assert mean_frequency(edges, t_end=2e-6, window=0.1e-6) == pytest.approx(600e6, rel=1e-9)


def test_frequency_off_200_ppm_is_not_locked():
    figures = measure_lock(*build_waves(constant(0.0), ppm=200.0))
    assert figures["freq_error_ppm"] == pytest.approx(200.0, abs=2.0)
    assert figures["locked"] == 0


def test_frequency_slow_200_ppm_is_not_locked():
    figures = measure_lock(*build_waves(constant(0.0), ppm=-200.0))
    assert figures["freq_error_ppm"] == pytest.approx(-200.0, abs=2.0)
    assert figures["locked"] == 0


def test_frequency_limit_alone_decides_lock():
    # hold the window near zero error while the ring runs 50 ppm fast
    waves = build_waves(constant(87e-12), ppm=50.0)
    relaxed = measure_lock(*waves, ppm_limit=100.0)
    strict = measure_lock(*waves, ppm_limit=30.0)
    assert relaxed["freq_error_ppm"] == pytest.approx(50.0, abs=2.0)
    assert relaxed["window_spread_ps"] < 20.0
    assert abs(relaxed["final_error_ps"]) < 100.0
    assert relaxed["locked"] == 1
    assert strict["locked"] == 0


@pytest.mark.parametrize("ppm, start_ps", [(-20.0, 39.0), (-5.0, 73.0), (5.0, 55.0), (20.0, 73.0)])
def test_free_running_ring_is_not_locked(ppm, start_ps):
    # a ring with no loop drifts ppm x 2 us from where it started
    figures = measure_lock(*build_waves(constant(start_ps * 1e-12), ppm=ppm))
    assert figures["freq_error_ppm"] == pytest.approx(ppm, abs=0.5)
    assert figures["locked"] == 0


def test_free_running_ring_half_megahertz_off_is_not_locked():
    ppm = 0.5e6 / 600e6 * 1e6
    figures = measure_lock(*build_waves(constant(0.0), ppm=ppm))
    assert figures["freq_error_ppm"] == pytest.approx(ppm, rel=1e-3)
    assert figures["locked"] == 0


def test_ring_within_one_ppm_is_locked():
    figures = measure_lock(*build_waves(constant(-40e-12), ppm=0.8))
    assert abs(figures["freq_error_ppm"]) < 1.3
    assert figures["locked"] == 1


def test_ratio_8_at_600_mhz_is_not_locked():
    figures = measure_lock(*build_waves(constant(0.0)), ratio=8)
    assert figures["freq_error_ppm"] == pytest.approx(0.5e6, rel=1e-3)
    assert figures["locked"] == 0


# wrdata files

def test_reads_ngspice_wrdata_file():
    waves = read_wrdata(CASES / "wrdata_lag80.txt")
    assert sorted(waves) == ["ph0", "ph180", "ref", "time"]
    assert waves["time"].size == 1226
    assert waves["time"][1] == pytest.approx(2.5e-13)
    assert waves["ph180"][0] == pytest.approx(0.632662577)


def test_reads_names_with_probe_form():
    waves = read_wrdata(CASES / "wrdata_lag80.txt", names=("v(ph0)",))
    assert waves["v(ph0)"][0] == pytest.approx(1.16733742)


def test_ngspice_file_gives_80_ps_lag():
    figures = measure_file(CASES / "wrdata_lag80.txt", window=25e-9)
    assert figures["cycles"] == 2
    assert figures["final_error_ps"] == pytest.approx(80.0, abs=0.5)
    assert figures["freq_error_ppm"] == pytest.approx(0.0, abs=100.0)
    assert figures["locked"] == 1


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "file not found"),
    ("empty.txt", "file is empty"),
    ("no_header.txt", "not vector names"),
    ("missing_column.txt", r"lacks column\(s\) ph180"),
    ("paired_columns.txt", "repeats the time column"),
    ("garbled_row.txt", "line 12 is not 4 numbers"),
    ("short_row.txt", "line 12 is not 4 numbers"),
    ("time_backwards.txt", "time does not increase at line 12"),
    ("stopped_ring.txt", "ph0 - ph180 never crosses"),
])
def test_bad_file_fails_clearly(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure_file(CASES / name)


# figures

def test_prints_name_equals_number(capsys):
    print_figures({"locked": 1, "settle_ns": 290.0037, "final_error_ps": -80.25})
    assert capsys.readouterr().out.splitlines() == [
        "locked = 1", "settle_ns = 290.004", "final_error_ps = -80.25"]


def test_refuses_non_finite_figure():
    with pytest.raises(MeasurementError, match="settle_ns is not finite"):
        print_figures({"settle_ns": float("nan")})


def test_command_line_prints_figures(capsys):
    assert main([str(CASES / "wrdata_lag80.txt"), "--window-us", "0.025",
                 "--ppm-limit", "100"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "locked = 1"
    assert any(line.startswith("final_error_ps = 79.9") or line.startswith("final_error_ps = 80.0")
               for line in lines)


def test_command_line_reports_failure(capsys):
    assert main([str(CASES / "empty.txt")]) == 1
    assert "file is empty" in capsys.readouterr().err


def test_mean_frequency_over_whole_reference_periods_ignores_ripple():
    print("ring with a ripple inside each reference period")
    ripple = lambda time: 3e-12 * np.sin(2 * np.pi * 50e6 * time)
    time, ref, ph0, ph180 = build_waves(ripple)
    figures = measure_lock(time, ref, ph0, ph180)
    assert abs(figures["freq_error_ppm"]) < 0.3
    assert figures["locked"] == 1


# Lock detector flags

def flag_waves(low_quad=(), low_inwin=(), periods=40, step=50e-12):
    """Reference and flags that change 2 ns after each reference edge, low in the given periods."""
    time = np.arange(0.0, periods * REF_PERIOD, step)
    ref = np.where((time - FIRST_EDGE) % REF_PERIOD < REF_PERIOD / 2, 1.8, 0.0)
    ref[time < FIRST_EDGE] = 0.0
    number = np.floor((time - FIRST_EDGE - 2e-9) / REF_PERIOD).astype(int)
    quad = np.where(np.isin(number, low_quad), 0.0, 1.8)
    inwin = np.where(np.isin(number, low_inwin), 0.0, 1.8)
    return time, ref, quad, inwin


def test_lock_flags_counts_low_periods_in_the_window():
    time, ref, quad, inwin = flag_waves(low_quad=[36], low_inwin=[29, 37, 38])
    read = lock_flags(time, ref, quad, inwin, window=0.2e-6)
    # periods 30 to 38 are read: 29 starts before the last 0.2 us, 39 ends after the run
    assert read["periods"] == 9
    assert read["quad_low"] == 1 and read["inwin_low"] == 2

    # quad and inwin swapped give the counts swapped
    swapped = lock_flags(time, ref, inwin, quad, window=0.2e-6)
    assert swapped["quad_low"] == 2 and swapped["inwin_low"] == 1

    # a flag low before the window is not counted
    early = lock_flags(*flag_waves(low_inwin=[3]), window=0.2e-6)
    assert early["inwin_low"] == 0 and early["quad_low"] == 0


def test_lock_flags_rejects_bad_input():
    time, ref, quad, inwin = flag_waves()
    with pytest.raises(MeasurementError, match="points"):
        lock_flags(time, ref, np.concatenate((quad, quad[:5])), inwin)
    with pytest.raises(MeasurementError, match="finite"):
        lock_flags(time, ref, np.full_like(quad, np.nan), inwin)
    with pytest.raises(MeasurementError, match="never crosses"):
        lock_flags(time, np.zeros_like(ref), quad, inwin)
    with pytest.raises(MeasurementError, match="fewer than two"):
        lock_flags(time, ref, quad, inwin, window=10e-9)
    with pytest.raises(MeasurementError, match="read point"):
        lock_flags(time, ref, quad, inwin, read_before=30e-9)
