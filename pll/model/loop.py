"""Small-signal sampling loop"""

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from math import factorial

import numpy as np
from scipy import signal
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from .params import Characteristic, ModelInputError, code_scale, lock_frequency, positive, value


@dataclass(frozen=True)
class SamplingLoopGain:
    """Everything the sampling loop's gain needs, in SI units."""

    charge_gain_c_per_s: float
    t_ref_s: float
    kvco_per_f: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float
    ratio: int = 12
    r_switch_ohm: float = 0.0
    pulse_delay_s: float = 0.0
    pulse_width_s: float = 0.0

    @classmethod
    def from_params(cls, params, gain_code=None, kvco_per_f=None):
        """The loop at the lock point.

        delay_s is the continuous form's lag, T_ref/2 plus the pulse delay to
        the pulse's middle; the sampled form takes the pulse delay and width.
        """
        t_ref = 1.0 / positive(params, "f_ref_hz")
        if kvco_per_f is None:
            kvco_per_f = positive(params, "ring.kvco_hz_per_v") / positive(params, "ring.f_lock_hz")
        gain = Characteristic(params).gain_c_per_s
        if gain_code is not None:
            gain *= code_scale(params, gain_code)
        delay = (t_ref / 2 + positive(params, "detector.pulse_delay_s")
                 + positive(params, "detector.pulse_width_s") / 2)
        return cls(gain, t_ref, kvco_per_f, positive(params, "filter.r_ohm"),
                   positive(params, "filter.c1_f"), value(params, "filter.c2_f"), delay,
                   int(lock_frequency(params) * t_ref + 0.5),
                   value(params, "filter.r_switch_ohm", 0.0, required=False),
                   positive(params, "detector.pulse_delay_s"),
                   positive(params, "detector.pulse_width_s"))

    def with_filter(self, r_ohm, c1_f, c2_f):
        return replace(self, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f)

    def scaled(self, factor):
        """The same loop with its gain constant times factor."""
        return replace(self, charge_gain_c_per_s=self.charge_gain_c_per_s * factor)

    @property
    def constant(self):
        """Kq / T_ref times Kvco / f, in A/s per V: the loop gain is this times Z(s) / s."""
        return self.charge_gain_c_per_s / self.t_ref_s * self.kvco_per_f


def filter_impedance(s, r_ohm, c1_f, c2_f, r_switch_ohm=0.0):
    """R in series with C1, C2 across both, behind the hold switch's resistance."""
    s = np.asarray(s, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        branch = r_ohm + 1 / (s * c1_f) if math.isfinite(c1_f) else r_ohm + 0 * s
        return r_switch_ohm + 1 / (1 / branch + s * c2_f)


def loop_gain(frequency_hz, loop, with_delay=True):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = loop.constant * filter_impedance(s, loop.r_ohm, loop.c1_f, loop.c2_f, loop.r_switch_ohm) / s
    if with_delay:
        gain = gain * np.exp(-s * loop.delay_s)
    return gain


def closed_loop(frequency_hz, loop):
    """Transfer from reference (or detector input) phase to output phase, per unit of ring phase."""
    gain = loop_gain(frequency_hz, loop)
    return gain / (1 + gain)


# sampled loop

class FastLoopError(ModelInputError):
    """A sampled loop whose gain or closed loop stays high up to f_ref/2."""


def filter_state_space(loop):
    """A, B, C, D from pump current to vctrl, for the filter's own states.

    The states are (v2, v1) with C2 in place, v2 alone when C1 is infinite,
    v1 alone when C2 is zero, and none for a bare resistor.
    """
    r, c1, c2, switch = loop.r_ohm, loop.c1_f, loop.c2_f, loop.r_switch_ohm
    numbers = (loop.charge_gain_c_per_s, loop.t_ref_s, loop.kvco_per_f, r, c2, switch,
               loop.pulse_delay_s, loop.pulse_width_s)
    if not all(math.isfinite(number) for number in numbers) or math.isnan(c1):
        raise ModelInputError(f"sampled loop has a value that is not finite: {loop}")
    if r <= 0 or c1 <= 0 or c2 < 0 or switch < 0:
        raise ModelInputError(f"sampled loop needs R and C1 positive, C2 and the switch at least 0: {loop}")
    if loop.charge_gain_c_per_s <= 0 or loop.kvco_per_f <= 0:
        raise ModelInputError(f"sampled loop needs a positive charge gain and Kvco: {loop}")
    if c2 > 0 and math.isfinite(c1):
        a = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
        return a, np.array([1 / c2, 0.0]), np.array([1.0, 0.0]), switch
    if c2 > 0:
        return np.array([[-1 / (r * c2)]]), np.array([1 / c2]), np.array([1.0]), switch
    if math.isfinite(c1):
        return np.zeros((1, 1)), np.array([1 / c1]), np.array([1.0]), r + switch
    return np.zeros((0, 0)), np.zeros(0), np.zeros(0), r + switch


@lru_cache(maxsize=4096)
def period_map(loop):
    """x[k+1] = Ad x[k] + Bd q[k] and y[k] = Cd x[k] + Dd q[k] over one reference period.

    x is the filter's state at a sample, q the charge of that sample's pulse
    (a current q / width from the pulse delay on) and y the integral of vctrl
    over the period, by which the ring's lag falls by Kvco / f times y.
    """
    a, b, c, d = filter_state_space(loop)
    n = a.shape[0]
    parts = (loop.pulse_delay_s, loop.pulse_width_s,
             loop.t_ref_s - loop.pulse_delay_s - loop.pulse_width_s)
    if min(parts) < 0 or loop.t_ref_s <= 0:
        raise ModelInputError("pulse delay and width must be at least 0 and lie within the reference period")

    # states x, integral of vctrl, pump current
    m = np.zeros((n + 2, n + 2))
    m[:n, :n] = a
    m[:n, n + 1] = b
    m[n, :n] = c
    m[n, n + 1] = d
    delay, width, rest = (expm(m * h) for h in parts)

    def advance(x, q):
        state = delay @ np.concatenate((x, [0.0, 0.0]))
        if loop.pulse_width_s > 0:
            state[n + 1] = q / loop.pulse_width_s
            state = width @ state
        else:
            state[:n] += b * q
            state[n] += d * q
        state[n + 1] = 0.0
        state = rest @ state
        return state[:n], state[n]

    columns = [advance(np.eye(n)[i], 0.0) for i in range(n)]
    ad = np.array([column[0] for column in columns]).T.reshape(n, n)
    cd = np.array([column[1] for column in columns])
    bd, dd = advance(np.zeros(n), 1.0)
    return ad, bd, cd, float(dd)


def sampled_loop_gain(frequency_hz, loop):
    """L(z) at z = exp(j 2 pi f T_ref), from one sample's lag to the ring's correction at the next."""
    f = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(f)):
        raise ModelInputError("sampled_loop_gain needs finite frequencies")
    ad, bd, cd, dd = period_map(loop)
    z = np.exp(2j * np.pi * f * loop.t_ref_s)
    n = ad.shape[0]
    if n:
        flat = z.reshape(-1)
        resolvent = flat[:, None, None] * np.eye(n) - ad
        filtered = np.linalg.solve(resolvent, np.broadcast_to(bd.astype(complex), (flat.size, n))[..., None])
        response = (filtered[..., 0] @ cd + dd).reshape(z.shape)
    else:
        response = np.full(z.shape, dd, dtype=complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        return loop.kvco_per_f * loop.charge_gain_c_per_s * response / (z - 1)


def sampled_closed_loop(frequency_hz, loop):
    """Transfer from reference phase to ring phase, sample to sample."""
    gain = sampled_loop_gain(frequency_hz, loop)
    return gain / (1 + gain)


def nyquist_grid(loop, points=1500):
    top = 0.5 / loop.t_ref_s
    return np.concatenate((np.geomspace(top * 1e-6, top, points)[:-1], [top * (1 - 1e-9)]))


def sampled_crossings_hz(loop):
    """Every frequency below f_ref/2 where |L| passes 1."""
    grid = nyquist_grid(loop)
    excess = np.log(np.abs(sampled_loop_gain(grid, loop)))
    if excess[0] < 0:
        raise ModelInputError(f"sampled loop gain is below 1 at {grid[0]:.3g} Hz, the bottom of the search")
    changes = np.flatnonzero(np.sign(excess[:-1]) != np.sign(excess[1:]))
    if changes.size == 0:
        raise FastLoopError("sampled loop gain stays above 1 up to f_ref/2")

    def level(f):
        return math.log(abs(complex(sampled_loop_gain(f, loop))))
    return [brentq(level, grid[i], grid[i + 1], xtol=1e-12 * grid[i]) for i in changes]


def sampled_margin(loop):
    """(crossover in Hz, phase margin in degrees) at the worst crossing below f_ref/2."""
    found = []
    for frequency in sampled_crossings_hz(loop):
        # measure from -180 degrees so that a type-II loop's phase never wraps
        found.append((frequency, math.degrees(np.angle(-complex(sampled_loop_gain(frequency, loop))))))
    return min(found, key=lambda item: item[1])


def sampled_crossover_hz(loop):
    return sampled_margin(loop)[0]


def sampled_phase_margin_deg(loop):
    return sampled_margin(loop)[1]


def sampled_bandwidth_hz(loop):
    """Highest frequency below f_ref/2 where the sampled |H| is still 1/sqrt(2)."""
    grid = nyquist_grid(loop)
    magnitude = np.abs(sampled_closed_loop(grid, loop))
    above = np.flatnonzero(magnitude >= 1 / math.sqrt(2))
    if above.size == 0:
        raise ModelInputError(f"sampled closed loop is below -3 dB from {grid[0]:.3g} Hz, the bottom of the search")
    last = above[-1]
    if last == grid.size - 1:
        raise FastLoopError("sampled closed loop stays above -3 dB up to f_ref/2")
    return brentq(lambda f: abs(complex(sampled_closed_loop(f, loop))) - 1 / math.sqrt(2),
                  grid[last], grid[last + 1], xtol=1e-12 * grid[last])


def sampled_peaking_db(loop):
    grid = nyquist_grid(loop)
    magnitude = np.abs(sampled_closed_loop(grid, loop))
    top = int(np.argmax(magnitude))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    best = minimize_scalar(lambda f: -abs(complex(sampled_closed_loop(f, loop))), bounds=(low, high),
                           method="bounded", options={"xatol": 1e-9 * high})
    return float(20 * np.log10(max(magnitude[top], -best.fun)))


def crossover_hz(loop):
    """Frequency where |L| = 1 (|L| falls monotonically for this filter)."""
    def excess(log_f):
        return math.log(abs(loop_gain(10 ** log_f, loop, with_delay=False)))
    if excess(1.0) < 0 or excess(11.0) > 0:
        raise ModelInputError("loop gain does not cross unity between 10 Hz and 100 GHz")
    return 10 ** brentq(excess, 1.0, 11.0, xtol=1e-12)


def phase_margin_deg(loop):
    frequency = crossover_hz(loop)
    without_delay = loop_gain(frequency, loop, with_delay=False)

    # measure from -180 degrees so that the filter's phase never wraps
    filter_phase = math.degrees(np.angle(-without_delay))
    return filter_phase - math.degrees(2 * np.pi * frequency * loop.delay_s)


def closed_loop_bandwidth_hz(loop):
    """Highest frequency where |H| is still 1/sqrt(2)."""
    top = 300 * crossover_hz(loop)
    grid = np.logspace(2, math.log10(top), 800)
    magnitude = np.abs(closed_loop(grid, loop))
    above = np.flatnonzero(magnitude >= 1 / math.sqrt(2))
    if above.size == 0:
        raise ModelInputError("closed loop never reaches -3 dB above 100 Hz")
    last = above[-1]
    if last == grid.size - 1:
        raise ModelInputError("closed loop stays above -3 dB to the top of the search")
    return brentq(lambda f: abs(closed_loop(f, loop)) - 1 / math.sqrt(2), grid[last], grid[last + 1],
                  xtol=1e-9 * grid[last])


def peaking_db(loop):
    grid = np.logspace(3, math.log10(100 * crossover_hz(loop)), 800)
    return float(20 * np.log10(np.max(np.abs(closed_loop(grid, loop)))))


def loop_figures(loop):
    """Sampled figures, with the continuous form beside them as a check."""
    crossover, margin = sampled_margin(loop)
    return {"bandwidth_mhz": sampled_bandwidth_hz(loop) / 1e6,
            "crossover_mhz": crossover / 1e6,
            "phase_margin_deg": margin,
            "peaking_db": sampled_peaking_db(loop),
            "bandwidth_continuous_mhz": closed_loop_bandwidth_hz(loop) / 1e6,
            "crossover_continuous_mhz": crossover_hz(loop) / 1e6,
            "phase_margin_continuous_deg": phase_margin_deg(loop),
            "peaking_continuous_db": peaking_db(loop)}


# linear step response

def pade(delay_s, order=4):
    """Numerator and denominator (highest power first) of exp(-s delay)."""
    c = [factorial(2 * order - k) * factorial(order)
         / (factorial(2 * order) * factorial(k) * factorial(order - k)) for k in range(order + 1)]
    numerator = [c[k] * (-delay_s) ** k for k in range(order, -1, -1)]
    denominator = [c[k] * delay_s ** k for k in range(order, -1, -1)]
    return np.array(numerator), np.array(denominator)


def linear_step_response(loop, step_s, times_s):
    """Ring lag after a lag step: step times the step response of 1 / (1 + L(s)), delay by Pade."""
    r, c1, c2, switch = loop.r_ohm, loop.c1_f, loop.c2_f, loop.r_switch_ohm
    series = r * c1 * c2 / (c1 + c2)

    # Z(s) = (switch s (C1 + C2)(1 + s R Cs) + 1 + s R C1) / (s (C1 + C2)(1 + s R Cs))
    impedance_denominator = np.polymul([c1 + c2, 0.0], [series, 1.0])
    impedance_numerator = np.polyadd(np.polymul([switch], impedance_denominator), [r * c1, 1.0])
    delay_numerator, delay_denominator = pade(loop.delay_s)
    gain_numerator = np.polymul(loop.constant * impedance_numerator, delay_numerator)
    gain_denominator = np.polymul(np.polymul(impedance_denominator, [1.0, 0.0]), delay_denominator)
    error = signal.lti(gain_denominator, np.polyadd(gain_denominator, gain_numerator))
    _, response = signal.step(error, T=np.asarray(times_s, dtype=float))
    return step_s * response


def sampled_step_response(loop, step_s, periods, pulse_delay_s=None, pulse_width_s=None):
    """Lag at each sample of the linearised sampled loop, exact between samples.

    The state [v2, v1, integral of vctrl, pump current] advances by matrix
    exponentials over the three parts of a period; the ring's lag falls by
    Kvco / f times the integral of vctrl over the period. The pulse delay
    and width default to the loop's own.
    """
    pulse_delay_s = loop.pulse_delay_s if pulse_delay_s is None else pulse_delay_s
    pulse_width_s = loop.pulse_width_s if pulse_width_s is None else pulse_width_s
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    if c2 <= 0:
        raise ModelInputError("sampled_step_response needs C2 > 0")
    a = np.zeros((4, 4))
    a[0] = [-1 / (r * c2), 1 / (r * c2), 0, 1 / c2]
    a[1] = [1 / (r * c1), -1 / (r * c1), 0, 0]
    a[2] = [1, 0, 0, loop.r_switch_ohm]
    parts = (pulse_delay_s, pulse_width_s, loop.t_ref_s - pulse_delay_s - pulse_width_s)
    if min(parts) < 0:
        raise ModelInputError("pulse delay plus width pass the reference period")
    advance = [expm(a * h) for h in parts]

    lag = np.empty(periods)
    state = np.zeros(4)
    error = step_s
    for k in range(periods):
        lag[k] = error
        state[2] = 0.0
        state[3] = 0.0
        state = advance[0] @ state
        state[3] = loop.charge_gain_c_per_s * error / pulse_width_s
        state = advance[1] @ state
        state[3] = 0.0
        state = advance[2] @ state
        error = error - loop.kvco_per_f * state[2]
    return lag
