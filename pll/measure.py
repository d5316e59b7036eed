"""Clock source waveform measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform file or waveform that cannot give the figures asked of it."""


DIRECTIONS = ("rising", "falling")


# Waveform files

def _column_name(token):
    name = token.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, names=("ref", "ph0", "ph180")):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with the time column under "time" and one array per
    requested name. Names match with or without the v( ) around them. The
    first column is the scale, "time" or "frequency".
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: waveform file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    # check the header line
    header = lines[0].split()
    try:
        [float(token) for token in header]
    except ValueError:
        pass
    else:
        raise MeasurementError(
            f"{path}: first line holds numbers, not vector names "
            "(write the file with 'set wr_vecnames')")
    columns = [_column_name(token) for token in header]
    scale = columns[0]
    if scale not in ("time", "frequency"):
        raise MeasurementError(
            f"{path}: first column is '{header[0]}', expected 'time'")
    if scale in columns[1:]:
        raise MeasurementError(
            f"{path}: header repeats the {scale} column "
            "(write the file with 'set wr_singlescale')")
    missing = [name for name in names if _column_name(name) not in columns]
    if missing:
        raise MeasurementError(
            f"{path}: header lacks column(s) {', '.join(missing)}; "
            f"it has {', '.join(header)}")

    # parse the rows, naming the first bad line
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(columns):
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = None
            if values is None or len(values) != len(columns):
                raise MeasurementError(
                    f"{path}: line {number} is not {len(columns)} numbers: "
                    f"'{line.strip()[:60]}'")
        raise MeasurementError(f"{path}: rows could not be read")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasurementError(
            f"{path}: line {bad[0] + 2} holds a value that is not finite")

    # demand a strictly increasing scale
    time = data[:, 0]
    step_back = np.flatnonzero(np.diff(time) <= 0)
    if step_back.size:
        row = step_back[0] + 1
        raise MeasurementError(
            f"{path}: {scale} does not increase at line {row + 2} "
            f"({time[row - 1]:.6g} then {time[row]:.6g})")

    waves = {"time": time}
    if scale != "time":
        waves[scale] = time
    for name in names:
        waves[name] = data[:, columns.index(_column_name(name))]
    return waves


# Edges and frequency

def crossings(time, signal, threshold, direction="rising", name="signal"):
    """Times where the signal crosses the threshold, by linear interpolation."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[:-1]
    after = signal[1:]
    if direction == "rising":
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before > threshold) & (after <= threshold))
    if index.size == 0:
        raise MeasurementError(
            f"{name} never crosses {threshold:.4g} V {direction} "
            f"(range {signal.min():.4g} to {signal.max():.4g} V)")
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_frequency(edges, start=0.0, least=3):
    """Mean frequency in Hz of the edges from start on."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < least:
        raise MeasurementError(
            f"only {edges.size} edges after {start * 1e9:.3g} ns, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def steps_per_cycle(time, frequency, start=0.0):
    """Mean number of time points a cycle from start on."""
    time = np.asarray(time, dtype=float)
    points = np.count_nonzero(time >= start)
    cycles = (time[-1] - start) * frequency
    if cycles <= 0:
        raise MeasurementError("no cycle after the start of the window")
    return points / cycles


def start_delay(edges, enable_time, tolerance=0.05, settled_from=None):
    """Delay from enable to the first edge from which every period is steady.

    The steady period is the mean period from settled_from (default: the
    second half of the edges) on. Every later period must lie within the
    tolerance (a share of the period) of it.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > enable_time]
    if edges.size < 4:
        raise MeasurementError(f"only {edges.size} edges after enable, 4 needed")
    if settled_from is None:
        settled_from = edges[edges.size // 2]
    period = 1.0 / edge_frequency(edges, settled_from, least=2)
    intervals = np.diff(edges)
    wrong = np.flatnonzero(np.abs(intervals / period - 1.0) > tolerance)
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    if first >= edges.size - 1:
        raise MeasurementError("the ring never reaches a steady period")
    return float(edges[first] - enable_time)


def phase_errors(reference_edges, ring_edges):
    """Per-cycle error in ps: nearest ring edge minus each reference edge.

    Positive when the ring lags the reference. Only reference edges with a
    ring edge on both sides are used, so the nearest edge is never a guess
    at the ends of the run. Returns (reference edge times, errors in ps).
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size < 2:
        raise MeasurementError("fewer than two ring edges")
    inside = (reference_edges >= ring_edges[0]) & (reference_edges <= ring_edges[-1])
    reference_edges = reference_edges[inside]
    if reference_edges.size == 0:
        raise MeasurementError("no reference edge lies between two ring edges")

    # pick the nearer of the two ring edges around each reference edge
    after = np.searchsorted(ring_edges, reference_edges, side="left")
    after = np.clip(after, 1, ring_edges.size - 1)
    before = after - 1
    late = ring_edges[after] - reference_edges
    early = ring_edges[before] - reference_edges
    nearest = np.where(np.abs(late) < np.abs(early), late, early)
    return reference_edges, nearest * 1e12


def wrap(value, period):
    """Value wrapped to the half-open range from -period/2 to period/2."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


# Lock figures

def settling(edge_times, errors_ps, t_end, window=0.5e-6, tolerance_ps=20.0):
    """Final error, settling time and window spread of a per-cycle error record.

    The final error is the mean over the last window. The settling time is
    the first reference edge from which every later error stays within the
    tolerance of the final error, or t_end when the last error does not.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    errors_ps = np.asarray(errors_ps, dtype=float)
    in_window = edge_times >= t_end - window
    if np.count_nonzero(in_window) < 2:
        raise MeasurementError(
            f"fewer than two reference cycles in the last {window * 1e6:.3g} us")
    final = float(np.mean(errors_ps[in_window]))
    deviation = np.abs(errors_ps - final)
    spread = float(np.max(deviation[in_window]))

    # find the last cycle outside the tolerance
    outside = np.flatnonzero(deviation > tolerance_ps)
    if outside.size == 0:
        settle = edge_times[0]
    elif outside[-1] == edge_times.size - 1:
        settle = t_end
    else:
        settle = edge_times[outside[-1] + 1]
    return {"final_error_ps": final, "settle_ns": float(settle) * 1e9,
            "window_spread_ps": spread}


def mean_frequency(ring_edges, t_end, window=0.5e-6, reference_edges=None):
    """Mean frequency in Hz from the ring edges in the last window.

    With reference edges, the count runs between the ring edges nearest the
    first and the last reference edge of the window, so that whole reference
    periods are counted and a ripple within the period does not bias it.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    if reference_edges is not None:
        reference_edges = np.asarray(reference_edges, dtype=float)
        inside = reference_edges[(reference_edges >= t_end - window)
                                 & (reference_edges >= ring_edges[0])
                                 & (reference_edges <= ring_edges[-1])]
        if inside.size < 2:
            raise MeasurementError(
                f"fewer than two reference edges in the last {window * 1e6:.3g} us")
        first = np.argmin(np.abs(ring_edges - inside[0]))
        last = np.argmin(np.abs(ring_edges - inside[-1]))
        if last <= first:
            raise MeasurementError("no ring period between the window's reference edges")
        return (last - first) / (ring_edges[last] - ring_edges[first])
    edges = ring_edges[ring_edges >= t_end - window]
    if edges.size < 2:
        raise MeasurementError(
            f"fewer than two ring edges in the last {window * 1e6:.3g} us")
    return (edges.size - 1) / (edges[-1] - edges[0])


def measure_lock(time, ref, ph0, ph180, ratio=12, ref_hz=50e6, threshold=0.9,
                 direction="falling", window=0.5e-6, tolerance_ps=20.0,
                 static_limit_ps=100.0, ppm_limit=2.0):
    """Loop figures from the reference pin and the ph0/ph180 ring taps.

    Lock needs the mean frequency over the last window within ppm_limit of
    ratio times the reference, the final error within the static limit, and
    every error of the window within the tolerance of the final error.
    """
    time = np.asarray(time, dtype=float)
    t_end = time[-1]
    reference_edges = crossings(time, ref, threshold, "rising", name="ref")
    ring_edges = crossings(time, np.asarray(ph0) - np.asarray(ph180), 0.0,
                           direction, name="ph0 - ph180")
    edge_times, errors = phase_errors(reference_edges, ring_edges)
    figures = settling(edge_times, errors, t_end, window, tolerance_ps)
    frequency = mean_frequency(ring_edges, t_end, window, reference_edges)
    ppm = (frequency / (ratio * ref_hz) - 1.0) * 1e6

    locked = (figures["window_spread_ps"] <= tolerance_ps
              and abs(figures["final_error_ps"]) <= static_limit_ps
              and abs(ppm) <= ppm_limit)
    return {
        "locked": int(locked),
        "settle_ns": figures["settle_ns"],
        "final_error_ps": figures["final_error_ps"],
        "initial_error_ps": float(errors[0]),
        "window_spread_ps": figures["window_spread_ps"],
        "freq_error_ppm": ppm,
        "freq_mhz": frequency * 1e-6,
        "cycles": int(edge_times.size),
    }


def agreement_pct(transistor_ps, model_ps, step_ps):
    """Largest cycle-by-cycle difference of two lag records, as a share of the step."""
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    model_ps = np.asarray(model_ps, dtype=float)
    if transistor_ps.size == 0 or transistor_ps.size != model_ps.size:
        raise MeasurementError(
            f"lag records of {transistor_ps.size} and {model_ps.size} cycles cannot be compared")
    if abs(step_ps) < 1.0:
        raise MeasurementError(f"step of {step_ps:.3g} ps is too small to compare against")
    return float(np.max(np.abs(transistor_ps - model_ps)) / abs(step_ps) * 100.0)


# Detector characteristic

def charge_per_period(time, current, boundaries):
    """Charge in C of a current between each pair of consecutive boundaries."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasurementError("fewer than two period boundaries")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise MeasurementError("period boundaries lie outside the waveform")
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(steps)))
    return np.diff(np.interp(boundaries, time, total))


def sample_lags(reference_edges, ring_edges, period):
    """Ring lag in s at each reference edge, wrapped to half a ring period.

    The lag is the ring's nearest edge minus the reference edge, positive
    when the ring is late, so the wrap needs ring edges on both sides.
    """
    times, errors_ps = phase_errors(reference_edges, ring_edges)
    return times, wrap(errors_ps * 1e-12, period)


def characteristic(lags, charges, period):
    """Samples sorted by lag over one period, with the ends joined."""
    lags = wrap(lags, period)
    charges = np.asarray(charges, dtype=float)
    if lags.size != charges.size:
        raise MeasurementError(f"{lags.size} lags against {charges.size} charges")
    if lags.size < 4:
        raise MeasurementError(f"only {lags.size} detector samples, 4 needed")
    order = np.argsort(lags)
    return lags[order], charges[order]


def lock_zero(lags, charges, period, near=0.0):
    """Stable zero of net charge against lag, nearest to near, and its slope.

    Charge onto vctrl speeds the ring, so the loop holds the zero where the
    charge rises with lag. The zero comes from the two samples either side
    of it, and the slope (C/s) from the same pair. Returns (zero, slope,
    number of stable zeros over the period).
    """
    lags, charges = characteristic(lags, charges, period)
    spacing = np.max(np.diff(np.concatenate((lags, [lags[0] + period]))))
    if spacing > period / 4:
        raise MeasurementError(
            f"detector samples leave a gap of {spacing * 1e12:.0f} ps, more than a quarter period")

    # walk the periodic record for rising zeros
    ahead = np.roll(np.arange(lags.size), -1)
    lag_after = np.where(ahead == 0, lags[0] + period, lags[ahead])
    rising = np.flatnonzero((charges < 0) & (charges[ahead] >= 0))
    if rising.size == 0:
        raise MeasurementError(
            "net charge never rises through zero with lag (no stable lock point); "
            f"charge spans {charges.min() * 1e15:.3g} to {charges.max() * 1e15:.3g} fC")
    slopes = (charges[ahead][rising] - charges[rising]) / (lag_after[rising] - lags[rising])
    zeros = lags[rising] - charges[rising] / slopes
    zeros = wrap(zeros, period)
    pick = int(np.argmin(np.abs(wrap(zeros - near, period))))
    return float(zeros[pick]), float(slopes[pick]), int(rising.size)


def window_bounds(lags, flags, period, around):
    """Lags where a flag that holds around a lag turns off, either side.

    Each bound is the midpoint between the last sample with the flag set
    and the first without it. Returns (low, high) on the lag axis.
    """
    lags = wrap(lags, period)
    flags = np.asarray(flags, dtype=bool)
    order = np.argsort(wrap(lags - around, period))
    offsets = wrap(lags - around, period)[order]
    flags = flags[order]
    centre = int(np.argmin(np.abs(offsets)))
    if not flags[centre]:
        raise MeasurementError(
            f"the window flag is off at the sample nearest {around * 1e12:.1f} ps")
    high = centre
    while high + 1 < flags.size and flags[high + 1]:
        high += 1
    low = centre
    while low > 0 and flags[low - 1]:
        low -= 1
    if low == 0 or high == flags.size - 1:
        raise MeasurementError("the window flag holds over the whole period")
    upper = (offsets[high] + offsets[high + 1]) / 2
    lower = (offsets[low] + offsets[low - 1]) / 2
    return float(around + lower), float(around + upper)


def pulse_timing(time, ref, pulse, threshold, skip=2):
    """Median delay from each reference rise to the pump pulse's rise, and its width."""
    ref_rises = crossings(time, ref, threshold, "rising", name="ref")
    rises = crossings(time, pulse, threshold, "rising", name="pulse")
    falls = crossings(time, pulse, threshold, "falling", name="pulse")
    delays, widths = [], []
    for edge in ref_rises[skip:]:
        later = rises[rises > edge]
        if later.size == 0:
            break
        fall = falls[falls > later[0]]
        if fall.size == 0:
            break
        delays.append(later[0] - edge)
        widths.append(fall[0] - later[0])
    if not delays:
        raise MeasurementError("no pump pulse follows a reference edge")
    return float(np.median(delays)), float(np.median(widths))


def levels_at(time, signal, times, threshold):
    """Logic level of a signal at given times."""
    return np.interp(times, time, signal) > threshold


# Filter

def filter_impedance(frequency, r, c1, c2, series=0.0):
    """Impedance of series R and C1 in parallel with C2, behind a series resistance."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return series + 1.0 / (omega * c2 + 1.0 / (r + 1.0 / (omega * c1)))


def fit_filter(frequency, impedance):
    """R, C1, C2 and the series resistance fitted to a measured impedance."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 8:
        raise MeasurementError(f"only {frequency.size} impedance points, 8 needed")
    omega = 2 * np.pi * frequency

    # start from the two capacitive ends and the resistive middle
    total = float(np.median(-1.0 / (omega[:3] * impedance[:3].imag)))
    shunt = float(np.median(-1.0 / (omega[-3:] * impedance[-3:].imag)))
    resistance = float(np.max(impedance.real)) * (total / max(total - shunt, shunt)) ** 2
    guess = np.log([max(resistance, 1.0), max(total - shunt, 1e-15), max(shunt, 1e-16), 1.0])

    def residual(logs):
        r, c1, c2, series = np.exp(logs)
        model = filter_impedance(frequency, r, c1, c2, series)
        ratio = np.log(model / impedance)
        return np.concatenate((ratio.real, ratio.imag))

    result = least_squares(residual, guess, method="lm", max_nfev=2000)
    r, c1, c2, series = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > 0.05:
        raise MeasurementError(
            f"the filter impedance does not fit series R, C1 and shunt C2 (worst misfit {worst:.2f})")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "series_ohm": float(series)}


def droop(time, voltage, holds, settle):
    """Drift rate (V/s) and fixed step (V) of a held voltage.

    holds lists (start, end) of hold intervals of different lengths. Each
    gives the voltage change from just before its start to settle after its
    end. The rate is the slope of change against length, the step its
    intercept (the hold switch's charge injection on entry and exit).
    """
    holds = sorted(holds, key=lambda pair: pair[1] - pair[0])
    if len(holds) < 2:
        raise MeasurementError("two hold intervals of different length are needed")
    lengths, changes = [], []
    for start, end in holds:
        if start - settle < time[0] or end + settle > time[-1]:
            raise MeasurementError(
                f"hold from {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run")
        before = np.interp(start - settle, time, voltage)
        after = np.interp(end + settle, time, voltage)
        lengths.append(end - start)
        changes.append(after - before)
    if lengths[-1] - lengths[0] <= 0:
        raise MeasurementError("hold intervals of equal length give no drift rate")
    rate, step = np.polyfit(lengths, changes, 1)
    return float(rate), float(step)


# Oscillator sensitivity

def kick_shifts(edges, kicks, period, before=6, settle=4, after=6):
    """Steady shift of later edges after each kick, and the kick's phase.

    The edges before a kick are fitted with a line against their count; the
    shift is the mean difference of the edges from settle cycles after the
    kick on, against that line. The phase is the kick's time after the
    last edge before it, as a share of the period. Positive shifts are
    later edges.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        last = np.searchsorted(edges, kick, side="right") - 1
        if last - before + 1 < 0:
            raise MeasurementError(f"kick {number} at {kick * 1e9:.4g} ns has too few edges before it")
        following = kicks[number + 1] if number + 1 < kicks.size else np.inf
        first_after = last + 1 + settle
        stop = first_after + after
        if stop > edges.size or edges[stop - 1] >= following:
            raise MeasurementError(
                f"kick {number} at {kick * 1e9:.4g} ns has too few steady edges after it")
        counts = np.arange(last - before + 1, last + 1)
        slope, intercept = np.polyfit(counts, edges[counts], 1)
        later = np.arange(first_after, stop)
        shifts.append(float(np.mean(edges[later] - (intercept + slope * later))))
        phases.append(float((kick - edges[last]) / period))
    return np.array(phases), np.array(shifts)


# Spur

def fourier_amplitude(time, signal, frequency, start, cycles):
    """Peak amplitude of one frequency over a whole number of its cycles from start."""
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run")
    grid = np.linspace(start, stop, int(cycles) * 400, endpoint=False)
    values = np.interp(grid, time, signal)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return float(2 * np.abs(np.mean(values * turn)))


def timing_modulation(edges, frequency, start, stop):
    """Peak amplitude (s) of the edge times' modulation at one frequency.

    The edge times are fitted with a quadratic in their count (the mean
    period and a slow drift) plus a sine and cosine of the modulation.
    """
    edges = np.asarray(edges, dtype=float)
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 8:
        raise MeasurementError(f"only {chosen.size} edges in the modulation window, 8 needed")
    count = np.arange(chosen.size, dtype=float)
    centre = (chosen - chosen.mean()) / (chosen[-1] - chosen[0])
    basis = np.column_stack((np.ones_like(count), count, count ** 2,
                             np.cos(2 * np.pi * frequency * chosen),
                             np.sin(2 * np.pi * frequency * chosen)))
    del centre
    scale = np.abs(basis).max(axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, chosen, rcond=None)
    solution = solution / scale
    return float(np.hypot(solution[3], solution[4]))


def ripple_phase(time, vctrl, kvco, start, stop):
    """Ring time shift (s) that a vctrl ripple causes through Kvco, at each time.

    A control voltage above its mean speeds the ring, so its edges come
    earlier: the shift is minus the integral of Kvco times the ripple over
    the ring frequency, returned as phase in cycles (multiply by the period).
    """
    window = (time >= start) & (time <= stop)
    t = time[window]
    ripple = vctrl[window] - np.trapezoid(vctrl[window], t) / (t[-1] - t[0])
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(t) * kvco * (ripple[1:] + ripple[:-1]) / 2)))
    return t, cycles


def spur_dbc(kvco, v1, ref_hz, beta_kick):
    """Reference spur from control ripple and kickback phase modulation."""
    total = kvco * v1 / ref_hz + beta_kick
    if total <= 0:
        raise MeasurementError("ripple and kickback are both zero, so the spur has no level")
    return 20 * math.log10(total / 2)


# Figures

def measure_file(path, **options):
    """Loop figures from a wrdata file holding ref, ph0 and ph180."""
    waves = read_wrdata(path, ("ref", "ph0", "ph180"))
    try:
        return measure_lock(waves["time"], waves["ref"], waves["ph0"],
                            waves["ph180"], **options)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def print_figures(figures, stream=None):
    """Print each figure as a 'name = number' line."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            text = str(int(value))
        elif isinstance(value, (int, np.integer)):
            text = str(int(value))
        elif math.isfinite(value):
            text = f"{value:.6g}"
        else:
            raise MeasurementError(f"figure {name} is not finite")
        print(f"{name} = {text}", file=stream, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench figures from an ngspice wrdata file.")
    parser.add_argument("path")
    parser.add_argument("--ratio", type=int, default=12)
    parser.add_argument("--ref-mhz", type=float, default=50.0)
    parser.add_argument("--vdd", type=float, default=1.8, help="reference threshold is vdd/2")
    parser.add_argument("--direction", choices=DIRECTIONS, default="falling")
    parser.add_argument("--window-us", type=float, default=0.5)
    parser.add_argument("--tolerance-ps", type=float, default=20.0)
    parser.add_argument("--static-limit-ps", type=float, default=100.0)
    parser.add_argument("--ppm-limit", type=float, default=2.0)
    args = parser.parse_args(argv)

    try:
        figures = measure_file(
            args.path, ratio=args.ratio, ref_hz=args.ref_mhz * 1e6,
            threshold=args.vdd / 2, direction=args.direction,
            window=args.window_us * 1e-6, tolerance_ps=args.tolerance_ps,
            static_limit_ps=args.static_limit_ps, ppm_limit=args.ppm_limit)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
