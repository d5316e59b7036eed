"""Sampled time-domain loop"""

import math

import numpy as np
from scipy.optimize import brentq

from .params import (Characteristic, LinearTuning, ModelInputError, band_tunings, code_scale,
                     lock_frequency, lock_tuning, positive, ratio_of, value, wrap)

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)


# loop filter

class Filter:
    """Series R and C1 with C2 across them, driven by a current into the node.

    State is (v2, v1): the node on C2 and the voltage on C1. Between events the
    current is constant and the state is advanced in closed form: the total
    charge grows linearly and the difference v2 - v1 relaxes with R C1 C2 / (C1 + C2).
    """

    def __init__(self, r_ohm, c1_f, c2_f, r_switch_ohm=0.0):
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.r_switch = r_switch_ohm
        self.total = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.total

    @classmethod
    def from_params(cls, params):
        return cls(positive(params, "filter.r_ohm"), positive(params, "filter.c1_f"),
                   value(params, "filter.c2_f"),
                   value(params, "filter.r_switch_ohm", 0.0, required=False))

    def settled_difference(self, current):
        return current * self.r * self.c1 / self.total

    def decay(self, t):
        if self.tau == 0:
            return np.zeros_like(np.asarray(t, dtype=float))
        return np.exp(-np.asarray(t, dtype=float) / self.tau)

    def advance(self, v2, v1, current, h):
        charge = self.c1 * v1 + self.c2 * v2 + current * h
        settled = self.settled_difference(current)
        difference = settled + (v2 - v1 - settled) * self.decay(h)
        return (charge + self.c1 * difference) / self.total, (charge - self.c2 * difference) / self.total

    def node_voltage(self, v2, v1, current, t):
        """v2 at times t after the state (v2, v1), with current flowing."""
        charge = self.c1 * v1 + self.c2 * v2 + current * t
        settled = self.settled_difference(current)
        difference = settled + (v2 - v1 - settled) * self.decay(t)
        return (charge + self.c1 * difference) / self.total


def ring_advance(tuning, vctrl_at, h):
    """Ring cycles completed over [0, h] while vctrl follows vctrl_at(t).

    vctrl_at takes the five quadrature times along the last axis.
    """
    t = 0.5 * h * (1 + GAUSS_NODES)
    return 0.5 * h * np.sum(GAUSS_WEIGHTS * tuning.frequency(vctrl_at(t)), axis=-1)


# sampling loop alone

class SamplingLoop:
    """One corner and ratio's sampling loop with the helper off, run on arrays of starts."""

    def __init__(self, params, tuning=None, gain_code=None):
        self.params = params
        self.ratio = ratio_of(params)
        self.t_ref = 1.0 / positive(params, "f_ref_hz")
        self.period = 1.0 / lock_frequency(params)
        self.detector = Characteristic(params)
        self.filter = Filter.from_params(params)
        self.tuning = tuning or lock_tuning(params)
        code = int(value(params, "detector.gain_code")) if gain_code is None else gain_code
        self.scale = code_scale(params, code)
        self.pulse_delay = positive(params, "detector.pulse_delay_s")
        self.pulse_width = positive(params, "detector.pulse_width_s")
        if self.pulse_delay + self.pulse_width >= self.t_ref:
            raise ModelInputError("model inputs detector.pulse_delay_s plus pulse_width_s pass the reference period")
        self.first_pulse = value(params, "detector.first_pulse_fc", 0.0, required=False) * 1e-15
        self.nudge_current = value(params, "fll.nudge_a", 0.0, required=False)

    def lag(self, phase):
        """Ring lag in s from the ring's phase in cycles past its lock crossing."""
        return -wrap(phase, 1.0) * self.period

    def period_step(self, phase, v2, v1, charge, nudge):
        """Advance one reference period from a sample: returns phase, v2, v1."""
        segments = ((self.pulse_delay, 0.0),
                    (self.pulse_width, charge / self.pulse_width),
                    (self.t_ref - self.pulse_delay - self.pulse_width, 0.0))
        cycles = 0.0
        for h, pump in segments:
            current = pump + nudge * self.nudge_current
            vctrl_at = (lambda t, v2=v2[:, None], v1=v1[:, None], current=np.asarray(current)[..., None]:
                        self.filter.node_voltage(v2, v1, current, t) + current * self.filter.r_switch)
            cycles = cycles + ring_advance(self.tuning, vctrl_at, h)
            v2, v1 = self.filter.advance(v2, v1, current, h)
        return phase + cycles - self.ratio, v2, v1

    def run(self, start_lag_s, vctrl_v, periods, first_pulse=True, nudge_latency=None):
        """Run from a first sample at lag start_lag_s with the filter settled at vctrl_v.

        With nudge_latency set, nudge is on in each period whose quad, that many
        periods earlier, was wrong (as the logic does it). Returns a dict of
        arrays shaped (periods, starts): lag_s, vctrl_v, f_hz, charge_c, quad.
        """
        start_lag_s = np.atleast_1d(np.asarray(start_lag_s, dtype=float))
        vctrl_v = np.broadcast_to(np.asarray(vctrl_v, dtype=float), start_lag_s.shape).copy()
        phase = -start_lag_s / self.period
        v2, v1 = vctrl_v.copy(), vctrl_v.copy()
        record = {name: np.empty((periods, start_lag_s.size))
                  for name in ("lag_s", "vctrl_v", "f_hz", "charge_c", "quad")}
        quad_history = []

        for k in range(periods):
            lag = self.lag(phase)
            quad = self.detector.quad(lag)
            quad_history.append(quad)

            # take the first pulse from the detector bench
            if k == 0 and first_pulse:
                charge = np.full_like(lag, self.first_pulse)
            else:
                charge = self.scale * self.detector.charge(lag)

            # set nudge from an old quad sample
            if nudge_latency is None or k < nudge_latency:
                nudge = np.zeros_like(lag)
            else:
                nudge = (~quad_history[k - nudge_latency]).astype(float)

            record["lag_s"][k] = lag
            record["vctrl_v"][k] = v2
            record["f_hz"][k] = self.tuning.frequency(v2)
            record["charge_c"][k] = charge
            record["quad"][k] = quad
            phase, v2, v1 = self.period_step(phase, v2, v1, charge, nudge)
        return record


def phase_step_response(params, start_lag_ps, frequency_offset_hz=0.0, vctrl_v=None,
                        periods=100, gain_code=None, first_pulse=True):
    """The ring's lag at each reference edge after the sampling loop starts.

    The ring starts start_lag_ps behind its lock point at the first sample, running
    frequency_offset_hz above N f_ref with C1 and C2 settled at vctrl_v (default:
    the lock vctrl less the offset over Kvco). Tuning is the straight line of
    slope ring.kvco_hz_per_v through that start. Returns time_s (reference edges
    from the first sample), lag_ps, vctrl_v, f_ring_hz and charge_fc.
    """
    for name, number in (("start_lag_ps", start_lag_ps), ("frequency_offset_hz", frequency_offset_hz)):
        if not math.isfinite(float(number)):
            raise ModelInputError(f"{name} is not finite: {number!r}")
    kvco = positive(params, "ring.kvco_hz_per_v")
    if vctrl_v is None:
        vctrl_v = value(params, "ring.vctrl_lock_v") + frequency_offset_hz / kvco
    elif not math.isfinite(float(vctrl_v)):
        raise ModelInputError(f"vctrl_v is not finite: {vctrl_v!r}")
    tuning = LinearTuning(float(vctrl_v), lock_frequency(params) + frequency_offset_hz, kvco)
    loop = SamplingLoop(params, tuning=tuning, gain_code=gain_code)
    record = loop.run(start_lag_ps * 1e-12, vctrl_v, periods, first_pulse=first_pulse)
    return {"time_s": np.arange(periods) * loop.t_ref,
            "lag_ps": record["lag_s"][:, 0] * 1e12,
            "vctrl_v": record["vctrl_v"][:, 0],
            "f_ring_hz": record["f_hz"][:, 0],
            "charge_fc": record["charge_c"][:, 0] * 1e15}


# relock after standby

def settle_index(lag_s, within_s):
    """First index from which every later |lag| stays within the bound, per column; -1 if the last does not."""
    outside = np.abs(lag_s) > within_s
    periods = lag_s.shape[0]
    last_outside = np.where(outside.any(axis=0),
                            periods - 1 - np.argmax(outside[::-1], axis=0), -1)
    index = last_outside + 1
    return np.where(outside[-1], -1, index)


def restart_phase(params, vctrl_v, shift_s=0.0, tuning=None):
    """Fraction of a ring period by which the ring lags its lock point at the first sample.

    The ring leaves its known state at ring.start_phase_cycles (0: at its lock
    crossing) start_delay_s plus shift_s after the exit edge, and runs at f(vctrl)
    until the next reference edge.
    """
    tuning = tuning or lock_tuning(params)
    t_ref = 1.0 / positive(params, "f_ref_hz")
    start = positive(params, "ring.start_delay_s") + shift_s
    if not 0 <= start < t_ref:
        raise ModelInputError("model input ring.start_delay_s plus its spread must lie within one reference period")
    cycles = value(params, "ring.start_phase_cycles", 0.0, required=False)
    cycles = cycles + tuning.frequency(vctrl_v) * (t_ref - start)
    return np.mod(-cycles, 1.0)


def standby_relock(params, standby_s=10e-6, phases=32, droop_fractions=(-1.0, -0.5, 0.0, 0.5, 1.0),
                   within_ps=50.0, max_periods=2500, nudge_latency=3, gain_code=None,
                   design_points=9):
    """Worst time from standby exit until the lag stays within within_ps, sampling loop and nudge only.

    Swept over a full period of restart phase (phases equal steps, plus the
    characteristic's falling crossing) and over held vctrl moved by the measured
    droop over standby_s times each fraction (both signs, since the sign of the
    net leakage is not set by design). The design's own restart phases come from
    the start delay with ring.start_spread_s either side. Times are in ns from
    the exit edge, inf where the loop has not settled within max_periods.
    """
    loop = SamplingLoop(params, gain_code=gain_code)
    vctrl_lock = loop.tuning.vctrl_for(lock_frequency(params))
    if vctrl_lock is None:
        vctrl_lock = value(params, "ring.vctrl_lock_v")
    droop = value(params, "filter.droop_v_per_s") * standby_s
    droops = np.array([abs(droop) * fraction for fraction in droop_fractions])
    if droops.size == 0:
        raise ModelInputError("droop_fractions is empty")
    if phases < 32:
        raise ModelInputError(f"phases must be at least 32, not {phases}")

    # full period of restart phase, with the unstable crossing itself
    falling = loop.detector.falling_lag_s / loop.period
    full = np.unique(np.append(np.arange(phases) / phases, falling))

    # restart phases that the start delay and its spread give
    spread = value(params, "ring.start_spread_s", 0.0, required=False)
    shifts = np.linspace(-spread, spread, design_points)
    design = np.array([[restart_phase(params, vctrl_lock + drop, shift, loop.tuning)
                        for shift in shifts] for drop in droops])

    def relock_ns(fractions, vctrl):
        record = loop.run(fractions * loop.period, vctrl, max_periods, nudge_latency=nudge_latency)
        index = settle_index(record["lag_s"], within_ps * 1e-12)
        return np.where(index < 0, np.inf, (index + 1) * loop.t_ref * 1e9)

    # sweep every phase at every droop
    print(f"[model] relock: {full.size} phases x {droops.size} droops, ratio {loop.ratio}", flush=True)
    times = np.array([relock_ns(full, np.full(full.size, vctrl_lock + drop)) for drop in droops])
    design_times = np.array([relock_ns(design[row], np.full(shifts.size, vctrl_lock + drop))
                             for row, drop in enumerate(droops)])

    worst = np.unravel_index(np.argmax(times), times.shape)
    design_worst = np.unravel_index(np.argmax(design_times), design_times.shape)
    return {"worst_ns": float(times[worst]),
            "worst_phase": float(full[worst[1]]),
            "worst_lag_ps": float(wrap(full[worst[1]], 1.0) * loop.period * 1e12),
            "worst_droop_v": float(droops[worst[0]]),
            "design_worst_ns": float(design_times[design_worst]),
            "design_worst_phase": float(design[design_worst]),
            "phases": full, "droops_v": droops, "times_ns": times,
            "design_phases": design, "design_times_ns": design_times}
