"""Standby exit on the whole transistor core"""

import importlib.util
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import blocks, detector, measure, standby  # noqa: E402

_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

F_REF = blocks.F_REF
T_REF = blocks.T_REF
HOLD_PERIODS = 500                # 10 us between the hold edge and the exit edge
LOCKED_SAMPLES = 5                  # samples in lock before the hold edge
PROBE_SAMPLES = 5
FIRST_SAMPLE = 60e-9              # the ring's frequency has settled some 40 ns after ring_en
RESET_RELEASE = 2e-9
FREE_SETTLE = 30e-9
RING_START = blocks.RING_ENABLE
PIN_DELAY = 0.35e-9               # a kit flop's clock-to-output after the reference edge
SPLIT_BEFORE_EDGE = 5e-9          # runs hand over in the reference's low phase
HOLD_STEP = 2e-9
LONGEST_AFTER_EXIT = 2.4e-6
FIRST_CHECK = 0.8e-6
CHECK_EVERY = 0.1e-6
CHECK_BACK = (25e-9, 100e-9, 175e-9, 250e-9, 325e-9)
SETTLED_SPREAD = 10e-12
SETTLED_SAMPLES = 15
RELOCK_WITHIN = 50e-12
SETTLE_AFTER_HOLD = 50e-9
SOURCE_PINS = ("c1_hold", "ring_en", "sspd_en", "nudge_valid")
PROBES = ("ref", "x1.ph0", "x1.ph180", "vctrl", "x1.xfilter.vf", "x1.xfilter.vc1", "quad", "inwin",
          "c1_hold", "ring_en", "sspd_en", "nudge", "nudge_valid")


class BenchError(Exception):
    """A bench step that failed or gave no usable result."""


def log(text):
    print(f"[standby] {text}", file=sys.stderr, flush=True)


# Source waveforms

def pwl_points(text):
    """(time, level) pairs of a PWL text written as 'Tn V' pairs."""
    words = text.split()
    return [(float(words[i].rstrip("n")) * 1e-9, float(words[i + 1]))
            for i in range(0, len(words), 2)]


def pwl_window(points, start, stop):
    """PWL text of a source's points from start to stop, with time counted from start."""
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    inside = (times > start + 1e-15) & (times < stop - 1e-15)
    window = [(0.0, np.interp(start, times, levels))]
    window += [(t - start, v) for t, v in zip(times[inside], levels[inside])]
    window.append((stop - start, np.interp(stop, times, levels)))
    return " ".join(f"{t * 1e9:.6f}n {v:.6g}" for t, v in window)


def pin_points(rises, levels, vdd):
    """PWL points of a pin that takes levels[k] PIN_DELAY after source edge k."""
    points = [(0.0, vdd * levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = rises[k] + PIN_DELAY
            points += [(at, vdd * levels[k - 1]), (at + blocks.EDGE, vdd * levels[k])]
    return points


def bench_start(points, at, vdd):
    """A pin's points with the bench's own rise at at in place of its level at zero."""
    return [(0.0, 0.0), (at, 0.0), (at + blocks.EDGE, vdd)] + points[1:]


def reset_points(vdd):
    """The logic's reset, released before the first reference edge."""
    return [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + blocks.EDGE, vdd)]


def pin_levels(first, hold_edge, count):
    """Each source pin's level in every period from edge 0, the bench's start before first."""
    rows = standby.pin_timeline(hold_edge, HOLD_PERIODS, count - hold_edge - HOLD_PERIODS)
    levels = {pin: [row[pin] for row in rows] for pin in SOURCE_PINS if pin != "nudge_valid"}
    levels["nudge_valid"] = [standby.nudge_enabled(k - hold_edge, HOLD_PERIODS)
                             for k in range(count)]
    levels["ring_en"][:first] = [1] * first
    levels["sspd_en"][:first] = [1] * first
    return levels


# Decks

def window_deck(sim, band, code, ratio, sources, start, stop, state):
    """The whole core from start to stop, its moving pins from kit cells, its state from state."""
    vdd = sim.vdd
    lines = [f".include {loop.CORE}", *blocks.supplies(vdd), "",
             "* reference through a kit buffer, and the logic's own clock branch",
             f"vrefsrc refsrc 0 PWL({pwl_window(sources['ref'], start, stop)})",
             "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
             "xlogicclk refsrc vss vss vdd vdd logic_clk sky130_fd_sc_hd__buf_2", "",
             "* registered control pins of the sequencer, each from a kit buffer"]
    for pin in SOURCE_PINS:
        lines += [f"v{pin}src {pin}src 0 PWL({pwl_window(sources[pin], start, stop)})",
                  f"x{pin}buf {pin}src vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2"]

    # Register nudge from quad in the deck, because nudge depends on the samples of this very run.
    # The chain is the logic's two synchroniser flops, the lock monitor's valid gate and the
    # sequencer's output register.
    lines += ["", "* nudge path of the logic",
              f"vrst_n rst_n 0 PWL({pwl_window(sources['rst_n'], start, stop)})",
              "xquadfirst logic_clk quad rst_n vss vss vdd vdd quad_first sky130_fd_sc_hd__dfrtp_1",
              "xquadsync logic_clk quad_first rst_n vss vss vdd vdd quad_sync sky130_fd_sc_hd__dfrtp_1",
              "xquadwrong quad_sync nudge_valid vss vss vdd vdd quad_wrong sky130_fd_sc_hd__and2b_1",
              "xnudgereg logic_clk quad_wrong rst_n vss vss vdd vdd nudge_reg sky130_fd_sc_hd__dfrtp_1",
              "xnudgebuf nudge_reg vss vss vdd vdd nudge sky130_fd_sc_hd__buf_2"]
    fixed = standby.LOCK_PINS
    lines += ["", "* pins that keep their lock levels through standby",
              *[f"v{pin} {pin} 0 {vdd * fixed[pin]}"
                for pin in ("bias_en", "div_en", "fll_en", "preset", "pfd_clear")],
              f"vratio12 ratio12 0 {vdd if ratio == 12 else 0}",
              *blocks.bits("band", band, vdd), *blocks.bits("gain", code, vdd),
              "vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0",
              f"x1 {loop.CORE_PORTS} pll_core", "", *loop.core_loads(), ""]
    lines += [f".ic {name}={value:.9g}" for name, value in state.items()]
    return "\n".join(lines)


def handoff_control(name, length, step):
    """Control lines of a run whose final state the next run starts from.

    The transient's print step is the whole run, so linearize keeps its first
    and last points only.
    """
    return [f"tran {length * 1e9:.6f}n {length * 1e9:.6f}n 0 {step * 1e12:.4f}p",
            f"wrdata {name}.txt " + " ".join(f"v({p})" for p in PROBES),
            "linearize", "set filetype=ascii", f"write {name}_end.raw"]


def relock_control(name, length, step, exit_at, threshold, period):
    """Control lines of the last run: it ends once the lag has held within SETTLED_SPREAD for 0.3 us.

    From FIRST_CHECK after exit, every CHECK_EVERY, the run reads the ring's
    lag at five reference edges 75 ns apart and stops when each lies within
    half of SETTLED_SPREAD of the newest.
    """
    first = max(exit_at + FIRST_CHECK, CHECK_BACK[-1] + 10e-9)
    lines = ["save " + " ".join(f"v({p})" for p in PROBES),
             f"let per = {period:.9g}", f"let tstop = {length:.9g}", f"let tcheck = {first:.9g}",
             "let going = 1", "let count = 0", f"stop when time > {first:.9g}",
             f"tran {step * 1e12:.4f}p {length * 1e9:.6f}n 0 {step * 1e12:.4f}p",
             "while going", "  let k = count", "  set n = $&k"]
    for number, back in enumerate(CHECK_BACK):
        lines += [f"  let at{number} = tcheck - {back:.9g}",
                  f"  meas tran ref{number}_$n when v(ref)={threshold:.6g} rise=1 td=$&at{number}",
                  f"  let ra{number} = ref{number}_$n",
                  f"  meas tran ring{number}_$n when v(x1.ph0)=v(x1.ph180) rise=1 td=$&ra{number}",
                  f"  let lag{number} = ring{number}_$n - ra{number}"]
    for number in range(1, len(CHECK_BACK)):
        lines += [f"  let d{number} = lag{number} - lag0",
                  f"  let d{number} = d{number} - per * floor(d{number} / per + 0.5)"]
    within = " and ".join(f"abs(d{number}) < {SETTLED_SPREAD / 2:.3g}"
                          for number in range(1, len(CHECK_BACK)))
    lines += ["  echo relock check at $&tcheck s: lags $&lag0 $&lag1 $&lag2 $&lag3 $&lag4 s",
              f"  if {within}", "    let going = 0", "  else",
              f"    let tcheck = tcheck + {CHECK_EVERY:.9g}", "    delete all",
              "    if tcheck < tstop", "      stop when time > $&tcheck", "    else",
              "      let going = 0", "    end", "    resume", "  end",
              "  let count = count + 1", "end",
              f"wrdata {name}.txt " + " ".join(f"v({p})" for p in PROBES)]
    return lines


def final_state(path):
    """Node voltages at the last point of an ascii raw file, without the devices' own nodes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no final state written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: not an ascii raw file") from None
    names = [lines[start + i].split()[1] for i in range(count)]
    numbers = [line.split()[-1] for line in lines[values_at + 1:] if line.strip()]
    if not numbers or len(numbers) % count:
        raise BenchError(f"{path}: {len(numbers)} values for {count} vectors")
    last = [float(word) for word in numbers[-count:]]
    return {name: value for name, value in zip(names, last)
            if name.startswith("v(") and not name.startswith("v(m.") and "#" not in name}


def free_run(sim, lock, code, ratio, stop, step):
    """Edges and frequency of the core's ring at the lock voltage, detector on, reference still.

    The core loads the ring otherwise than the ring bench does, so the ring
    runs at another frequency and phase than there at the same voltage.
    """
    vdd = sim.vdd
    period = 1 / (ratio * F_REF)
    sources = {"ref": [(0.0, 0.0), (stop, 0.0)], "rst_n": reset_points(vdd),
               "ring_en": [(0.0, 0.0), (RING_START, 0.0), (RING_START + blocks.EDGE, vdd)],
               "sspd_en": [(0.0, vdd), (stop, vdd)], "c1_hold": [(0.0, 0.0), (stop, 0.0)],
               "nudge_valid": [(0.0, 0.0), (stop, 0.0)]}
    body = window_deck(sim, lock["band"], code, ratio, sources, 0.0, stop, {"v(vctrl)": lock["vctrl"]})
    folder = sim.run("free", body, [blocks.tran(step, stop), "wrdata free.txt v(x1.ph0) v(x1.ph180)"])
    data = sim.wave(folder, "free.txt", ("x1.ph0", "x1.ph180"))
    try:
        edges = measure.crossings(data["time"], data["x1.ph0"] - data["x1.ph180"], 0.0, "rising",
                                  name="ph0 - ph180")
        edges = loop.single_crossings(edges, period)
        return edges, measure.edge_frequency(edges, RING_START + FREE_SETTLE)
    except measure.MeasurementError as error:
        raise BenchError(f"free run: {error}") from None


def lock_before_standby(data, vdd, period, after, before, lock_lag):
    """Mean lag before the hold edge.

    Every sample after the first must lie within RELOCK_WITHIN of the
    detector's lock lag, and every one after the second must see quad right.
    """
    _, lags, quads = samples(data, vdd, period, after, before)
    log("lags before standby: " + " ".join(f"{lag * 1e12:+.1f}" for lag in lags) + " ps")
    if lags.size < 3 or not np.all(np.isfinite(lags)):
        raise BenchError(f"only {lags.size} whole samples before the hold edge")
    if not np.all(quads[2:]):
        raise BenchError("quad wrong in lock before standby, where the bench holds nudge low")
    errors = detector.wrap(lags[1:] - lock_lag, period)
    if np.any(np.abs(errors) > RELOCK_WITHIN):
        raise BenchError(f"a lag before standby lies {np.max(np.abs(errors)) * 1e12:.1f} ps from the "
                         f"detector's lock lag: not in lock when standby is entered")
    return float(lock_lag + np.mean(errors))


# Record

def joined(records):
    """Waveforms of successive runs on one time axis, each shifted by its start."""
    names = ["time", *PROBES]
    columns = {name: [] for name in names}
    last = -math.inf
    for start, data in records:
        keep = data["time"] + start > last
        for name in names:
            values = data[name][keep] + (start if name == "time" else 0.0)
            columns[name].append(values)
        last = columns["time"][-1][-1]
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def samples(data, vdd, period, after, before):
    """Reference pin edges between two times, the ring's lag at each and its latched quad flag."""
    pins = measure.crossings(data["time"], data["ref"], vdd / 2, "rising", name="ref")
    pins = pins[(pins > after) & (pins < before)]
    ring = measure.crossings(data["time"], data["x1.ph0"] - data["x1.ph180"], 0.0, "rising",
                             name="ph0 - ph180")
    ring = loop.single_crossings(ring, period)
    lags = detector.sample_lags(pins, ring, period)
    read_at = np.minimum(pins + T_REF - 1e-9, data["time"][-1])
    quads = np.interp(read_at, data["time"], data["quad"]) > vdd / 2
    return pins, lags, quads


def pin_mismatches(data, vdd, rises, wanted, periods):
    """Pin levels read in the middle of each period against the logic's.

    Returns the count of levels read and (period, pin, wanted, seen) for each
    that differs.
    """
    wrong, checked = [], 0
    for k in periods:
        at = rises[k] + T_REF / 2
        if at > data["time"][-1]:
            break
        for pin in standby.MOVING_PINS:
            seen = int(np.interp(at, data["time"], data[pin]) > vdd / 2)
            checked += 1
            if seen != wanted[k][pin]:
                wrong.append((k, pin, wanted[k][pin], seen))
    return checked, wrong


def held_voltage(data, c1, c2):
    """The filter's charge over its capacitance: where vf and vc1 meet once the held filter settles."""
    return (c1 * data["x1.xfilter.vc1"] + c2 * data["x1.xfilter.vf"]) / (c1 + c2)


# Bench

def standby_bench(sim, ratio, corner, folder):
    target = ratio * F_REF
    period = 1 / target
    step = blocks.step_for(target * 1.05)
    log(f"run: {corner}, ratio {ratio}, folder {folder}")

    # lock point as the loop bench finds it
    lock = blocks.lock_point(sim, ratio)
    code = loop.table_code(lock["band"], ratio)
    static = blocks.static_error(sim, lock, ratio, code)
    values = blocks.filter_values(sim, lock["vctrl"])
    if tuple(detector.filter_nodes(sim.netlist_text)) != ("vf", "vc1"):
        raise BenchError("the filter's C2 and C1 nodes are not vf and vc1, which the bench probes")
    log(f"band {lock['band']}, gain code {code}, vctrl {lock['vctrl']:.4f} V, "
        f"lock lag {static['static_s'] * 1e12:+.1f} ps")

    # the core's own ring with the detector enabled and no reference edge
    sample_at = FIRST_SAMPLE
    ref_delay = static["sweep"]["ref_delay"]
    longest = sample_at + (LOCKED_SAMPLES + HOLD_PERIODS + 2) * T_REF + LONGEST_AFTER_EXIT
    free_edges, free_hz = free_run(sim, lock, code, ratio, sample_at + 2e-9, step)
    if LONGEST_AFTER_EXIT > gain_table_relock_timeout() * T_REF:
        raise BenchError("the run after exit outlasts the logic's relock timeout, after which the "
                         "pins leave the timeline")

    def placed(ring_hz):
        """Start voltage, reference edges and pins for a ring at ring_hz up to the first sample."""
        start_v = lock["vctrl"] + (ring_hz - free_hz) / lock["kvco"]
        edges = RING_START + (free_edges - RING_START) * free_hz / ring_hz
        rises = loop.reference_rises(edges, sample_at, static["static_s"], ref_delay, longest)
        first = int(np.argmin(np.abs(rises + ref_delay - sample_at)))
        levels = pin_levels(first, first + LOCKED_SAMPLES, rises.size)
        sources = {"ref": pwl_points(blocks.reference_source(rises[first:], longest, sim.vdd)),
                   "rst_n": reset_points(sim.vdd)}
        for pin in SOURCE_PINS:
            sources[pin] = pin_points(rises, levels[pin], sim.vdd)
        sources["ring_en"] = bench_start(sources["ring_en"], blocks.RING_ENABLE, sim.vdd)
        return start_v, rises, first, sources

    def run(name, sources, begin, end, state, control):
        body = window_deck(sim, lock["band"], code, ratio, sources, begin, end, state)
        folder_run = sim.run(name, body, control)
        return folder_run, sim.wave(folder_run, f"{name}.txt", PROBES)

    # Probe the drift of the lag in sampling from a ring started at ratio x f_ref. The sampling
    # detector moves the ring's mean frequency, so the lock run then starts where that is made up.
    start_v, rises, first, sources = placed(target)
    stop = rises[first + PROBE_SAMPLES] - SPLIT_BEFORE_EDGE
    _, data = run("probe", sources, 0.0, stop, {"v(vctrl)": start_v},
                  [blocks.tran(step, stop), "wrdata probe.txt " + " ".join(f"v({p})" for p in PROBES)])
    _, lags, _ = samples(data, sim.vdd, period, rises[first] - 1e-9, stop)
    if lags.size < PROBE_SAMPLES or not np.all(np.isfinite(lags)):
        raise BenchError(f"probe: {lags.size} samples, {PROBE_SAMPLES} placed")
    drift = float(np.mean(detector.wrap(np.diff(lags[1:]), period)))
    shift_hz = -drift / T_REF * target
    log("probe: lags " + " ".join(f"{lag * 1e12:+.1f}" for lag in lags) + f" ps, drift "
        f"{drift * 1e12:+.1f} ps a period; sampling moves the ring {shift_hz * 1e-6:+.3f} MHz")
    start_v, rises, first, sources = placed(target - shift_hz)
    hold_edge = first + LOCKED_SAMPLES
    exit_edge = hold_edge + HOLD_PERIODS
    log(f"core ring {free_hz * 1e-6:.3f} MHz at {lock['vctrl']:.4f} V without sampling; the lock run "
        f"starts at {start_v:.4f} V; first sample on edge {first}, hold on edge {hold_edge}, "
        f"exit on edge {exit_edge}")

    # split points in the reference's low phase
    split_a = rises[hold_edge + 3] - SPLIT_BEFORE_EDGE
    split_b = rises[exit_edge] - SPLIT_BEFORE_EDGE
    hold_pin = rises[hold_edge] + ref_delay
    exit_pin = rises[exit_edge] + ref_delay

    # lock, hold edge and the ring's stop, and the lock before standby checked at once
    run_a, data_a = run("lock", sources, 0.0, split_a, {"v(vctrl)": start_v},
                        handoff_control("lock", split_a, step))
    lock_lag = lock_before_standby(data_a, sim.vdd, period, rises[first] - 1e-9, rises[hold_edge] - 1e-9,
                         static["static_s"])

    # The 10 us of standby at a coarse step. Tolerances of 1e-5 (reltol) and 1e-16 C (chgtol) gave the
    # same held voltage to 0.1 nV over 340 ns in ten times the CPU time, so the defaults stay.
    run_b, data_b = run("hold", sources, split_a, split_b, final_state(run_a / "lock_end.raw"),
                        handoff_control("hold", split_b - split_a, HOLD_STEP))

    # exit and relock, ended once the lag has settled
    control = relock_control("relock", longest - split_b, step, exit_pin - split_b,
                             sim.vdd / 2, period)
    _, data_c = run("relock", sources, split_b, longest, final_state(run_b / "hold_end.raw"), control)
    data = joined([(0.0, data_a), (split_a, data_b), (split_b, data_c)])
    return analyse(data, sim, corner, ratio, folder, lock, code, static, values, rises,
                   first, hold_edge, exit_edge, hold_pin, exit_pin, lock_lag, start_v, free_hz,
                   shift_hz)


def gain_table_relock_timeout(path=ROOT / "rtl" / "gain_table.sv"):
    """The sequencer's relock timeout in reference cycles, from the logic's package."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.search(r"RELOCK_TIMEOUT_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise BenchError(f"{path}: no RELOCK_TIMEOUT_CYCLES")
    return int(found.group(1))


def analyse(data, sim, corner, ratio, folder, lock, code, static, values, rises, first,
            hold_edge, exit_edge, hold_pin, exit_pin, lock_lag, start_v, free_hz, shift_hz):
    """Figures of the joined record."""
    period = 1 / (ratio * F_REF)
    end = data["time"][-1]

    # samples after exit, and the pins against the logic's timeline
    pins, lags, quads = samples(data, sim.vdd, period, exit_pin + 1e-9, end)
    if not np.all(np.isfinite(lags)):
        raise BenchError("a sample after exit has no ring edge on one side")
    count = int(np.searchsorted(rises, end))
    wanted = standby.pin_timeline(hold_edge, HOLD_PERIODS, count - exit_edge,
                                  [int(q) for q in quads])
    checked, wrong = pin_mismatches(data, sim.vdd, rises, wanted, range(first, count))
    if wrong:
        raise BenchError("pins off the logic's timeline: " + ", ".join(
            f"{pin} {seen} (not {level}) in period {k - hold_edge} from the hold edge"
            for k, pin, level, seen in wrong[:6]))
    nudged = standby.nudge_periods(HOLD_PERIODS, [int(q) for q in quads])

    # relock against the lock point held before standby
    c1, c2 = values["c1_f"], values["c2_f"]
    held = held_voltage(data, c1, c2)
    try:
        found = standby.relock(pins, lags, exit_pin, lock_lag, period, RELOCK_WITHIN,
                               SETTLED_SAMPLES, SETTLED_SPREAD)
        droop = standby.held_change(data["time"], held, hold_pin, exit_pin)
        leak = standby.held_change(data["time"], held, hold_pin + SETTLE_AFTER_HOLD, exit_pin)
        ring = loop.single_crossings(measure.crossings(
            data["time"], data["x1.ph0"] - data["x1.ph180"], 0.0, "rising", name="ph0 - ph180"),
            period)
        frequency = measure.mean_frequency(ring[ring > exit_pin], end,
                                           SETTLED_SAMPLES * T_REF, pins)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from None
    settled, relock, restart = found["settled_s"], found["relock_s"], found["restart_s"]
    errors = found["errors_s"]
    parked = float(np.interp(exit_pin - 1e-9, data["time"], data["vctrl"]))
    held_exit = float(np.interp(exit_pin, data["time"], held))
    exit_step = float(np.interp(pins[0] - 0.5e-9, data["time"], data["vctrl"]) - held_exit)
    log(f"lock lag {lock_lag * 1e12:+.1f} ps before standby, {settled * 1e12:+.1f} ps after; "
        f"first sample {restart * 1e12:+.1f} ps from it; relock {relock * 1e9:.0f} ns; "
        f"nudge in periods {nudged} after the hold edge")
    log("lags after exit: " + " ".join(f"{lag * 1e12:+.0f}" for lag in errors[:60]) + " ps")

    # record for the study and the plot
    record = {"corner": corner, "ratio": ratio, "folder": str(folder), "band": lock["band"],
              "gain_code": code, "vctrl_lock_v": lock["vctrl"],
              "static_ps": static["static_s"] * 1e12, "exit_pin_s": exit_pin,
              "sample_s": list(pins), "lag_ps": list(lags * 1e12), "quad": [int(q) for q in quads],
              "settled_ps": settled * 1e12,
              "lock_lag_ps": lock_lag * 1e12, "relock_ns": relock * 1e9,
              "restart_lag_ps": restart * 1e12, "droop_mv": droop * 1e3,
              "vctrl_at_samples_v": list(np.interp(pins - 0.5e-9, data["time"], data["vctrl"])),
              "nudge_periods": nudged, "hold_periods": HOLD_PERIODS, "period_s": period,
              "cpu_s": dict(sim.cpu)}
    (Path(folder) / "standby.json").write_text(json.dumps(record, indent=1))
    return {
        "relock_ns": relock * 1e9,
        "droop_mv": droop * 1e3,
        "leak_droop_mv": leak * 1e3,
        "exit_step_mv": exit_step * 1e3,
        "vctrl_parked_v": parked,
        "restart_lag_ps": restart * 1e12,
        "restart_phase": restart / period,
        "restart_quad": int(quads[0]),
        "nudge_count": len(nudged),
        "lock_lag_ps": lock_lag * 1e12,
        "settled_lag_ps": settled * 1e12,
        "freq_error_ppm": (frequency / (ratio * F_REF) - 1) * 1e6,
        "relock_run_us": (end - exit_pin) * 1e6,
        "pins_checked": checked,
        "band": lock["band"], "gain_code": code, "vctrl_start_v": start_v,
        "free_ring_mhz": free_hz * 1e-6, "sampling_shift_mhz": shift_hz * 1e-6,
        "core_cpu_s": sum(sim.cpu.get(name, 0.0) for name in ("free", "probe", "lock", "hold", "relock")),
        "cpu_s": sim.cpu_s,
    }


# Detector's first pumped sample after enable

ENABLE_OFFSETS = (-90e-12, -90e-12, -90e-12, -90e-12, 60e-12, 60e-12, 60e-12)


def enable_bench(sim, ratio):
    """Net charge of the first pumped sample after sspd_en rises, against the sample after it.

    The sweep enables the detector one period before its first sample, as the
    logic does on standby exit. The first sample only wakes the detector. The
    next two land within a few tens of picoseconds of each other, so the
    first pumped sample's charge less the next one's, corrected along the
    static slope for their lag difference, is the enable transient.
    """
    lock = blocks.lock_point(sim, ratio)
    code = loop.table_code(lock["band"], ratio)
    static = blocks.static_error(sim, lock, ratio, code)
    lags = static["static_s"] + np.array(ENABLE_OFFSETS)
    result = blocks.sweep(sim, "enable", lock, ratio, lags, code, enable=True,
                          edges=static["sweep"]["ring_edges"], ref_delay=static["sweep"]["ref_delay"])
    charges, measured = result["charges"] * 1e15, (result["lags"] - static["static_s"]) * 1e12
    for lag, charge in zip(measured, charges):
        log(f"enable: {lag:+7.1f} ps from the lock point, {charge:+8.3f} fC")
    gain = static["gain_c_per_s"] * 1e3
    excess = charges[1] - charges[2] - gain * (measured[1] - measured[2])
    log(f"enable: first pumped sample {excess:+.2f} fC beside the sample after it")
    return {"wake_fc": charges[0], "first_pumped_fc": charges[1], "first_pumped_lag_ps": measured[1],
            "next_fc": charges[2], "next_lag_ps": measured[2], "enable_excess_fc": excess,
            "charge_gain_fc_per_ps": gain, "cpu_s": sim.cpu_s}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "exit"
    if mode not in ("exit", "enable"):
        log(f"unknown mode {mode}: exit or enable")
        return 2
    try:
        sim = blocks.simulator_from_environment()
        ratio = int(float(os.environ["SIGNOFF_RATIO"]))
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (blocks.SimulationError, KeyError, ValueError) as error:
        log(f"cannot start: {error}")
        return 2
    if ratio not in (8, 12):
        log(f"ratio {ratio} is neither 8 nor 12")
        return 2
    try:
        if mode == "enable":
            figures = enable_bench(sim, ratio)
        else:
            figures = standby_bench(sim, ratio, corner, sim.folder)
    except (BenchError, loop.BenchError, blocks.SimulationError, measure.MeasurementError,
            detector.DetectorError) as error:
        log(f"failed: {error}")
        return 1
    print(f"run: {corner}, ratio {ratio}, folder {sim.folder}", flush=True)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
