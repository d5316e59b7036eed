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

def finite_values(name, values, least=1, error=MeasurementError):
    """A flat array of at least least finite numbers, or error with the reason."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size < least:
        raise error(f"{name} needs at least {least} values, has {values.size}")
    if not np.all(np.isfinite(values)):
        raise error(f"{name} holds a value that is not finite")
    return values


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


def lock_flags(time, ref, quad, inwin, threshold=0.9, window=0.5e-6, read_before=1e-9,
               ref_hz=50e6):
    """Lock detector flags over the last window, as the logic samples them.

    Each reference edge's flags are read read_before ahead of the next
    reference period's edge, after the comparators decided. Returns the
    number of periods read and of those with quad low and with inwin low.
    """
    time = finite_values("time", time, 2)
    signals = {name: finite_values(name, values, time.size)
               for name, values in (("ref", ref), ("quad", quad), ("inwin", inwin))}
    for name, values in signals.items():
        if values.size != time.size:
            raise MeasurementError(f"{name} has {values.size} points against {time.size} times")
    if not (window > 0 and 0 < read_before < 1 / ref_hz):
        raise MeasurementError("the window must be positive and the read point inside a period")
    edges = crossings(time, signals["ref"], threshold, "rising", name="ref")
    read_at = edges + 1 / ref_hz - read_before
    read_at = read_at[(edges >= time[-1] - window) & (read_at <= time[-1])]
    if read_at.size < 2:
        raise MeasurementError(f"fewer than two reference periods in the last "
                               f"{window * 1e6:.3g} us")
    high = {name: np.interp(read_at, time, signals[name]) > threshold for name in ("quad", "inwin")}
    return {"periods": int(read_at.size), "quad_low": int(np.sum(~high["quad"])),
            "inwin_low": int(np.sum(~high["inwin"]))}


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
