"""Standby entry and exit: the logic's pin timeline and the relock figures"""

import math

import numpy as np

from pll.measure import MeasurementError, finite_values


# Pin timeline of the logic

# The timeline follows rtl/pll_sequencer.sv. Period k is the reference period that edge k starts, and
# each pin holds in it the value that the sequencer registered on edge k.
#   LOCKED, before edge H: the sampling loop's pins (bias_en, ring_en, sspd_en high, pfd_clear high),
#     nudge = quad_wrong.
#   Edge H, state_next HOLD: every pin keeps its value except c1_hold, which rises, and nudge, which
#     falls ("open the hold switch a cycle before anything stops").
#   Edge H + 1 to X - 1, STANDBY: bias_en and c1_hold high, pfd_clear high, the rest low.
#   Edge X, state_next WAKE (resume is WAKE once calibrated): c1_hold falls and ring_en and sspd_en
#     rise on the same edge; nudge stays low, since the state on that edge is still STANDBY.
#   Edge X + k, WAKE and then LOCKED: nudge = quad_wrong. The lock monitor's blank counter restarts at
#     X and its quad_wrong is valid from X + 3 on, so nudge can first rise on edge X + 4. quad_sync
#     before edge X + k holds the quad that the detector latched at sample X + k - 3 (two
#     synchroniser flops), so nudge in period X + k is the inverse of quad at sample X + k - 3.
# The pins that never move through a standby cycle (div_en, fll_en, preset low; bias_en and pfd_clear
# high) are held at their lock levels. tests/test_standby.py runs the RTL through two standby cycles
# under Icarus and compares its pins with this timeline.

LOCK_PINS = {"bias_en": 1, "ring_en": 1, "div_en": 0, "preset": 0, "fll_en": 0, "sspd_en": 1,
             "nudge": 0, "c1_hold": 0, "pfd_clear": 1}
STANDBY_PINS = {"bias_en": 1, "ring_en": 0, "div_en": 0, "preset": 0, "fll_en": 0, "sspd_en": 0,
                "nudge": 0, "c1_hold": 1, "pfd_clear": 1}
MOVING_PINS = ("c1_hold", "ring_en", "sspd_en", "nudge")
NUDGE_LATENCY = 3
FIRST_NUDGE = 4


def standby_pins(k, hold_periods, quads=()):
    """Pins in period k, counted from the HOLD edge (k = 0), for a standby of hold_periods.

    quads[i] is the quad flag of the i-th sample after exit (the sample on edge
    X + 1 + i); a sample that is not listed counts as right.
    """
    if hold_periods < 2:
        raise ValueError(f"standby lasts at least two periods, not {hold_periods}")
    exit_edge = hold_periods
    if k < 0:
        return dict(LOCK_PINS)
    if k == 0:
        return dict(LOCK_PINS, c1_hold=1, nudge=0)
    if k < exit_edge:
        return dict(STANDBY_PINS)
    pins = dict(LOCK_PINS)
    after = k - exit_edge
    sample = after - FIRST_NUDGE
    if after >= FIRST_NUDGE and sample < len(quads):
        pins["nudge"] = int(not quads[sample])
    return pins


def pin_timeline(before, hold_periods, after, quads=()):
    """Pins of every period from before periods ahead of the HOLD edge to after periods past exit."""
    return [standby_pins(k, hold_periods, quads) for k in range(-before, hold_periods + after)]


def nudge_enabled(k, hold_periods):
    """Whether quad_wrong in period k, counted from the HOLD edge, reaches nudge at the next edge.

    This is the lock monitor's valid term with the sequencer's sampling states:
    low from the HOLD edge through standby and for the three blanked periods
    after exit, high from period X + 3 on.
    """
    return int(k >= hold_periods + FIRST_NUDGE - 1)


def registered_nudge(k, hold_periods, quads):
    """nudge in period k from two synchroniser flops and the output register, as a gate chain.

    quad_wrong = valid and not quad_sync, registered on edge k, where quad_sync
    in period k - 1 holds the quad latched at sample k - 3.
    """
    sample = k - hold_periods - 1 - NUDGE_LATENCY
    quad = quads[sample] if 0 <= sample < len(quads) else 1
    return int(nudge_enabled(k - 1, hold_periods) and not quad)


def nudge_periods(hold_periods, quads):
    """Periods, counted from the HOLD edge, in which the logic raises nudge after exit."""
    return [hold_periods + FIRST_NUDGE + index for index, quad in enumerate(quads) if not quad]


# Relock figures

def settled_lag(lags, count, spread_s):
    """Mean of the last count lags, which must lie within spread_s of each other."""
    lags = finite_values("lags", lags, count)
    tail = lags[-count:]
    if np.ptp(tail) > spread_s:
        raise MeasurementError(f"the last {count} lags spread over {np.ptp(tail) * 1e12:.1f} ps, "
                               f"more than {spread_s * 1e12:.1f} ps: the loop has not settled")
    return float(np.mean(tail))


def relock_time(sample_times, lags, exit_time, settled, within_s):
    """Time from the exit edge to the first sample from which every lag stays within within_s of settled.

    The samples are those after exit, in order. The last one must be within
    the bound, or the loop has not relocked in the record.
    """
    times = finite_values("sample times", sample_times)
    lags = finite_values("lags", lags)
    if times.size != lags.size:
        raise MeasurementError(f"{times.size} sample times against {lags.size} lags")
    if np.any(np.diff(times) <= 0) or times[0] <= exit_time:
        raise MeasurementError("sample times must increase and follow the exit edge")
    outside = np.flatnonzero(np.abs(lags - settled) > within_s)
    if outside.size and outside[-1] == lags.size - 1:
        raise MeasurementError(f"the last sample is {(lags[-1] - settled) * 1e12:+.1f} ps from the "
                               f"settled lag: no relock within the record")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first] - exit_time)


def restart_lag(first_lag, settled, period):
    """Lag of the first sample after exit from the settled lag, folded into half a ring period."""
    for name, number in (("first lag", first_lag), ("settled lag", settled), ("period", period)):
        if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number):
            raise MeasurementError(f"{name} is not a finite number: {number!r}")
    if period <= 0:
        raise MeasurementError(f"the ring period must be positive, not {period}")
    return float((first_lag - settled + period / 2) % period - period / 2)


def relock(sample_times, lags, exit_time, lock_lag, period, within_s=50e-12, count=20,
           spread_s=10e-12):
    """Settled lag, relock time and restart lag of the samples after exit.

    The loop has relocked only if its last count lags lie within spread_s of
    each other and their mean lies within within_s of lock_lag, the lag held
    before standby. A ring left to run free settles nowhere, or settles where
    it restarted, so it fails one of the two. The relock time is counted to the
    first sample from which every lag stays within within_s of the settled lag.
    """
    lags = finite_values("lags", lags)
    if not math.isfinite(lock_lag) or not math.isfinite(period) or period <= 0:
        raise MeasurementError("the lock lag and the ring period must be finite, the period positive")

    # unfold about the last sample, so that a lock lag near half a period does not split the tail
    lags = lags[-1] + (lags - lags[-1] + period / 2) % period - period / 2
    settled = settled_lag(lags, count, spread_s)
    moved = float((settled - lock_lag + period / 2) % period - period / 2)
    if abs(moved) > within_s:
        raise MeasurementError(f"the ring settled {moved * 1e12:+.1f} ps from the lag it held before "
                               f"standby: not relocked to its lock point")
    errors = (lags - settled + period / 2) % period - period / 2
    return {"settled_s": settled,
            "relock_s": relock_time(sample_times, errors, exit_time, 0.0, within_s),
            "restart_s": restart_lag(float(lags[0]), settled, period),
            "errors_s": errors}


def held_change(time, voltage, start, stop):
    """Change of a held node between two times, read by interpolation."""
    time = finite_values("time", time, 2)
    voltage = finite_values("voltage", voltage, 2)
    if time.size != voltage.size:
        raise MeasurementError(f"{time.size} times against {voltage.size} voltages")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside "
                               f"the record ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    return float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
