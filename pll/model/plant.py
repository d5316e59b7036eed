"""Analog loop for the logic bench"""

import math

import numpy as np

from .params import (Characteristic, ModelInputError, band_tunings, code_scale, lock_frequency,
                     positive, ratio_of, value, wrap)
from .sampled import Filter, ring_advance

CONTROLS = ("bias_en", "ring_en", "div_en", "sspd_en", "fll_en", "ratio12", "band", "gain",
            "preset", "c1_hold", "pfd_clear", "nudge")
TIME_RESOLUTION_S = 1e-18
PUMP_HEADROOM_V = 0.2


class RingFrequency:
    """A band's tuning, scaled and offset by the test hooks."""

    def __init__(self, tuning, scale, offset_hz):
        self.tuning = tuning
        self.scale = scale
        self.offset_hz = offset_hz

    def frequency(self, v):
        return np.maximum(self.scale * self.tuning.frequency(v) + self.offset_hz, 1e6)


class Plant:
    """Ring, filter, detector, lock detector, divider, PFD and pumps of one corner.

    Every step is one reference period, from one reference edge to the next.
    Controls act from just after the edge that starts the period, so a sample
    counts only when sspd_en was already high in the period before, the
    divider counts from that edge, and the PFD sees the next reference edge.
    pfd_clear clears seen at the start of the period, so a pulse later in the
    same period sets it again. Phases follow the phase_error_s convention:
    ring zero crossing minus reference edge.
    """

    def __init__(self, params_by_ratio, seed=1):
        if isinstance(params_by_ratio, (list, tuple)):
            params_by_ratio = {ratio_of(params): params for params in params_by_ratio}
        if not isinstance(params_by_ratio, dict):
            raise ModelInputError("Plant needs a dict {8: params, 12: params}")
        self.params = {}
        for key, params in params_by_ratio.items():
            if not isinstance(params, dict):
                raise ModelInputError(f"Plant parameters under ratio {key} are not an object")
            ratio = ratio_of(params)
            if int(key) != ratio:
                raise ModelInputError(f"parameters under ratio {key} say ratio {ratio}")
            self.params[ratio] = params
        missing = {8, 12} - set(self.params)
        if missing:
            raise ModelInputError(f"Plant needs parameters for ratio {sorted(missing)}")
        self.rng = np.random.default_rng(seed)

        # per-ratio parts
        self.detector = {ratio: Characteristic(p) for ratio, p in self.params.items()}
        self.tunings = {ratio: band_tunings(p) for ratio, p in self.params.items()}
        self.filter = {ratio: Filter.from_params(p) for ratio, p in self.params.items()}
        self.t_ref = 1.0 / positive(self.params[12], "f_ref_hz")
        self.vdd = positive(self.params[12], "vdd")
        for params in self.params.values():
            for name in ("detector.pulse_delay_s", "detector.pulse_width_s", "fll.icp_a",
                         "fll.dead_zone_s", "fll.nudge_a", "ring.start_delay_s"):
                positive(params, name)
            value(params, "fll.divider_delay_s")
            value(params, "filter.droop_v_per_s")

        # test hooks
        self.restart_phase_s = None
        self.tuning_scale = 1.0
        self.frequency_offset_hz = 0.0
        self.drift_hz_per_s = 0.0
        self.drift_start_s = 0.0

        # analog state
        self.time_s = 0.0
        self.ratio = 12
        self.band = int(value(self.params[12], "ring.band"))
        self.v2 = self.v1 = self.vctrl_held = self.vdd / 2
        self.phase = 0.0
        self.running = False
        self.previous = {name: 0 for name in CONTROLS}
        self.first_sample = False
        self.pfd_state = None
        self.pfd_start = 0.0
        self.seen = False
        self.next_count = None
        self.pending_edges = []

    # test hooks

    def kick_phase(self, seconds):
        """Move the ring's zero crossing later by seconds (a slip when it is a period)."""
        self.phase -= float(seconds) * lock_frequency(self.params[self.ratio])

    def set_drift(self, hz_per_second):
        """Ring frequency drift at fixed vctrl, from now on."""
        self.frequency_offset_hz = self.offset_hz()
        self.drift_start_s = self.time_s
        self.drift_hz_per_s = float(hz_per_second)

    def scale_tuning(self, factor):
        """Multiply every band's frequency by factor."""
        if not factor > 0:
            raise ModelInputError(f"tuning scale must be positive, not {factor}")
        self.tuning_scale = float(factor)

    def set_state(self, vctrl=None, f_ring_hz=None, phase_s=None):
        """Set vctrl (filter settled), the ring frequency at that vctrl, or its phase error."""
        if vctrl is not None:
            self.v2 = self.v1 = self.vctrl_held = float(vctrl)
        if f_ring_hz is not None:
            ring = self.ring_frequency(self.ratio, self.band)
            self.frequency_offset_hz += float(f_ring_hz) - float(ring.frequency(self.v2))
        if phase_s is not None:
            self.phase = self.phase_from_error(self.ratio, float(phase_s))

    # phase conventions

    def phase_from_error(self, ratio, error_s):
        """Ring cycles past the lock crossing for a given phase error at the edge."""
        detector = self.detector[ratio]
        return -(error_s - detector.lock_offset_s) * lock_frequency(self.params[ratio])

    def lag_from_lock(self, ratio):
        """Ring lag from the detector's lock point at this edge."""
        return float(-wrap(self.phase, 1.0) / lock_frequency(self.params[ratio]))

    def offset_hz(self):
        return self.frequency_offset_hz + self.drift_hz_per_s * (self.time_s - self.drift_start_s)

    def ring_frequency(self, ratio, band):
        if band not in self.tunings[ratio]:
            raise ModelInputError(f"model input ring.tuning has no table for band {band}")
        return RingFrequency(self.tunings[ratio][band], self.tuning_scale, self.offset_hz())

    # inputs

    def check_controls(self, controls):
        if not isinstance(controls, dict):
            raise ModelInputError("controls must be a dict of integers")
        missing = [name for name in CONTROLS if name not in controls]
        if missing:
            raise ModelInputError(f"controls lack {', '.join(missing)}")
        checked = {}
        for name in CONTROLS:
            try:
                number = int(controls[name])
            except (TypeError, ValueError):
                raise ModelInputError(f"control {name} is not an integer: {controls[name]!r}") from None
            limit = 7 if name in ("band", "gain") else 1
            if not 0 <= number <= limit:
                raise ModelInputError(f"control {name} must be 0 to {limit}, not {number}")
            checked[name] = number
        return checked

    # one period

    def step(self, controls):
        c = self.check_controls(controls)
        previous, self.previous = self.previous, c
        ratio = 12 if c["ratio12"] else 8
        params = self.params[ratio]
        detector = self.detector[ratio]
        loop_filter = self.filter[ratio]
        ring = self.ring_frequency(ratio, c["band"])
        self.ratio, self.band = ratio, c["band"]
        t_ref = self.t_ref

        # reconnect or isolate vctrl
        hold = bool(c["c1_hold"])
        c_vctrl = value(params, "filter.c_vctrl_f", 0.0, required=False)
        if previous["c1_hold"] and not hold:
            self.v2 = (loop_filter.c2 * self.v2 + c_vctrl * self.vctrl_held) / (loop_filter.c2 + c_vctrl)
        if hold and not previous["c1_hold"]:
            self.vctrl_held = self.v2

        # start or stop the ring
        ring_on = bool(c["ring_en"] and c["bias_en"])
        was_running = self.running and ring_on
        start_time = 0.0
        started = ring_on and not self.running
        if started:
            spread = value(params, "ring.start_spread_s", 0.0, required=False)
            shift = self.rng.uniform(-spread, spread) if spread > 0 else 0.0
            start_time = positive(params, "ring.start_delay_s") + shift
            if not 0 <= start_time < t_ref:
                raise ModelInputError("model input ring.start_delay_s plus its spread must lie within one reference period")
            self.phase = value(params, "ring.start_phase_cycles", 0.0, required=False)
        self.running = ring_on

        # sample at the edge that starts the period
        sampling = bool(c["sspd_en"] and c["bias_en"])
        if sampling and not previous["sspd_en"]:
            self.first_sample = True
        sampled = sampling and bool(previous["sspd_en"]) and was_running
        lock_error = self.lag_from_lock(ratio) if was_running else math.nan
        charge, quad, inwin = 0.0, False, False
        if sampled:
            quad = bool(detector.quad(lock_error))
            inwin = bool(detector.inwin(lock_error))
            if self.first_sample:
                charge = value(params, "detector.first_pulse_fc", 0.0, required=False) * 1e-15
            else:
                charge = float(code_scale(params, c["gain"]) * detector.charge(lock_error))
            self.first_sample = False
        pulse_delay = positive(params, "detector.pulse_delay_s")
        pulse_width = positive(params, "detector.pulse_width_s")
        if pulse_delay + pulse_width >= t_ref:
            raise ModelInputError("model inputs detector.pulse_delay_s plus pulse_width_s pass the reference period")

        # divider and PFD leave reset just after the edge
        divider_on = bool(c["div_en"] and ring_on)
        dead_zone = positive(params, "fll.dead_zone_s")
        divider_delay = value(params, "fll.divider_delay_s")
        icp = positive(params, "fll.icp_a") if c["fll_en"] else 0.0
        events = []
        if not divider_on or not previous["div_en"]:
            self.pfd_state, self.next_count, self.pending_edges = None, None, []
        else:
            events.append((0.0, "ref"))
            events += [(t, "fb") for t in self.pending_edges]
        div_edges = len(self.pending_edges) if divider_on else 0
        self.pending_edges = []
        if c["pfd_clear"]:
            self.seen = False
        nudge = positive(params, "fll.nudge_a") if (c["nudge"] and c["bias_en"]) else 0.0

        # march through the period
        t = 0.0
        helper_charge = 0.0
        sampling_charge = 0.0
        events.sort()
        while t < t_ref - TIME_RESOLUTION_S:
            while events and events[0][0] <= t + TIME_RESOLUTION_S:
                self.pfd_edge(events.pop(0)[1], t, dead_zone)
            if divider_on and self.next_count is None and t >= start_time - TIME_RESOLUTION_S:
                self.next_count = math.ceil(self.phase - 0.25) + ratio - 1 + 0.25
            running_now = ring_on and t >= start_time - TIME_RESOLUTION_S

            # currents in this segment
            in_pulse = pulse_delay - TIME_RESOLUTION_S <= t < pulse_delay + pulse_width - TIME_RESOLUTION_S
            pump = charge / pulse_width if in_pulse else 0.0
            helper = nudge
            pfd_open = self.pfd_state is not None and t >= self.pfd_start + dead_zone - TIME_RESOLUTION_S
            if pfd_open:
                self.seen = True
                helper += icp if self.pfd_state == "up" else -icp
            current = pump + helper

            # end the segment at the next change
            later = [b for b in (pulse_delay, pulse_delay + pulse_width, t_ref, start_time)
                     if b > t + TIME_RESOLUTION_S]
            if self.pfd_state is not None and self.pfd_start + dead_zone > t + TIME_RESOLUTION_S:
                later.append(self.pfd_start + dead_zone)
            if events:
                later.append(events[0][0])
            h = min(later) - t
            vctrl_at = self.vctrl_function(loop_filter, hold, c["preset"], current, c_vctrl)

            # stop at a divided edge inside the segment
            if running_now and divider_on and self.next_count is not None:
                advance = float(ring_advance(ring, vctrl_at, h))
                if self.phase + advance >= self.next_count:
                    h = self.time_to_cycles(ring, vctrl_at, self.next_count - self.phase, h)
                    edge = t + h + divider_delay
                    self.next_count += ratio
                    if edge < t_ref:
                        div_edges += 1
                        events.append((edge, "fb"))
                        events.sort()
                    else:
                        self.pending_edges.append(edge - t_ref)
            if running_now:
                self.phase += float(ring_advance(ring, vctrl_at, h))
            self.advance_filter(loop_filter, hold, c["preset"], current, h, c_vctrl, params)
            helper_charge += abs(helper) * h
            sampling_charge += abs(pump) * h
            t += h

        # carry phase and counts into the next period
        if self.pfd_state is not None:
            self.pfd_start -= t_ref
        if self.running:
            self.phase -= ratio
            if self.next_count is not None:
                self.next_count -= ratio
            if started and self.restart_phase_s is not None:
                self.phase = self.phase_from_error(ratio, self.restart_phase_s)
        self.time_s += t_ref
        ring = self.ring_frequency(ratio, c["band"])

        vctrl = self.vctrl_held if hold else self.v2
        period = 1.0 / lock_frequency(params)
        phase_error = (float(wrap(lock_error + detector.lock_offset_s, period))
                       if was_running else math.nan)
        return {"div_edges": int(div_edges), "seen": int(self.seen), "quad": int(quad),
                "inwin": int(inwin), "vctrl": float(vctrl),
                "f_ring_hz": float(ring.frequency(vctrl)) if self.running else 0.0,
                "phase_error_s": phase_error, "lock_error_s": lock_error,
                "helper_drive": helper_charge > 0, "sampling_drive": sampling_charge > 0,
                "helper_charge_c": helper_charge, "sampling_charge_c": sampling_charge}

    # parts of a period

    @staticmethod
    def time_to_cycles(ring, vctrl_at, cycles, h):
        """Time within [0, h] at which the ring completes the given cycles."""
        x = cycles / float(ring.frequency(vctrl_at(np.array(0.0))))
        for _ in range(3):
            x = min(max(x, 0.0), h)
            error = float(ring_advance(ring, vctrl_at, x)) - cycles
            x -= error / float(ring.frequency(vctrl_at(np.array(x))))
        return min(max(x, 0.0), h)

    def pfd_edge(self, kind, t, dead_zone):
        """Flip-flop PFD: one edge opens its output, the other edge resets both."""
        own, other = ("up", "dn") if kind == "ref" else ("dn", "up")
        if self.pfd_state == other:
            if t - self.pfd_start > dead_zone:
                self.seen = True
            self.pfd_state = None
        elif self.pfd_state is None:
            self.pfd_state, self.pfd_start = own, t

    def vctrl_function(self, loop_filter, hold, preset, current, c_vctrl):
        if preset:
            mid = self.vdd / 2
            return lambda t: np.full_like(np.asarray(t, dtype=float), mid)
        if hold:
            start = self.vctrl_held
            slope = current / c_vctrl if c_vctrl > 0 else 0.0
            return lambda t: start + slope * np.asarray(t, dtype=float)
        v2, v1 = self.v2, self.v1
        return lambda t: loop_filter.node_voltage(v2, v1, current, t) + current * loop_filter.r_switch

    def advance_filter(self, loop_filter, hold, preset, current, h, c_vctrl, params):
        mid = self.vdd / 2
        if hold:
            droop = value(params, "filter.droop_v_per_s") * h
            self.v2 += droop
            self.v1 += droop
            if preset:
                self.vctrl_held = mid
            elif c_vctrl > 0:
                self.vctrl_held += current * h / c_vctrl
        elif preset:
            self.v2 = mid
            self.v1 = mid + (self.v1 - mid) * math.exp(-h / (loop_filter.r * loop_filter.c1))
        else:
            self.v2, self.v1 = (float(x) for x in loop_filter.advance(self.v2, self.v1, current, h))
            # the pumps' output devices leave saturation near the rails, so vctrl stops there
            low, high = PUMP_HEADROOM_V, self.vdd - PUMP_HEADROOM_V
            self.v2 = min(max(self.v2, low), high)
            self.v1 = min(max(self.v1, low), high)

    def state(self):
        return {"vctrl": self.v2, "c1_v": self.v1, "phase_cycles": self.phase,
                "running": self.running, "time_s": self.time_s}
