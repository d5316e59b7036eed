"""Model parameters"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

# One JSON object per corner and ratio. Every entry is SI unless its name
# gives the unit. Entries marked optional have the stated fallback; every
# other entry must be present and finite, or ModelInputError names it.
SCHEMA = (
    # name, unit, meaning
    ("corner", "", "corner name, e.g. tt_1v80_27C"),
    ("ratio", "", "8 or 12, the ring's multiple of f_ref"),
    ("f_ref_hz", "Hz", "reference frequency"),
    ("vdd", "V", "supply; preset holds vctrl at vdd / 2"),
    ("source", "", "object naming the bench or netlist behind each group"),
    ("ring.band", "", "band code in which the lock point was measured"),
    ("ring.vctrl_lock_v", "V", "vctrl where that band runs at ratio x f_ref"),
    ("ring.f_lock_hz", "Hz", "ratio x f_ref, as measured"),
    ("ring.kvco_hz_per_v", "Hz/V", "ring gain at the lock point"),
    ("ring.tuning.<band>", "[[V, Hz], ...]", "each band's frequency against vctrl, rising"),
    ("ring.lock_region", "[[V, Hz], ...]", "optional: the lock band's frequency over the lock vctrl +- 0.25 V, ring loaded"),
    ("ring.start_delay_s", "s", "ring_en edge to first full swing"),
    ("ring.start_spread_s", "s", "optional: +- spread of the start delay (0)"),
    ("ring.start_phase_cycles", "cycles", "optional: ring phase at its start, past the lock crossing (0)"),
    ("detector.lag_ps", "ps", "ring lag from the reference edge over one ring period, rising"),
    ("detector.charge_fc", "fC", "net pump charge a period at each lag, at detector.gain_code"),
    ("detector.charge_gain_fc_per_ps", "fC/ps", "optional: slope at the lock point (from the table)"),
    ("detector.static_ps", "ps", "optional: static phase error (reported only)"),
    ("detector.gain_code", "", "gain code at which the characteristic was measured"),
    ("detector.code_charges", "", "optional: relative charge of codes 0 to 7 (see code_charges)"),
    ("detector.code_step", "", "optional: charge ratio of adjacent codes (see code_charges)"),
    ("detector.pulse_delay_s", "s", "reference edge to the start of the pump pulse"),
    ("detector.pulse_width_s", "s", "pump pulse width"),
    ("detector.quad_lag_ps", "ps", "lags of the quad table, over one ring period"),
    ("detector.quad", "0/1", "lock detector's quad output at each lag"),
    ("detector.inwin_low_ps", "ps", "inwin window, lower lag from the lock point"),
    ("detector.inwin_high_ps", "ps", "inwin window, upper lag from the lock point"),
    ("detector.first_pulse_fc", "fC", "optional: charge of the first pulse after sspd_en rises (0)"),
    ("filter.r_ohm", "ohm", "series R"),
    ("filter.c1_f", "F", "series C1"),
    ("filter.c2_f", "F", "shunt C2"),
    ("filter.r_switch_ohm", "ohm", "optional: hold switch on-resistance (0)"),
    ("filter.c_vctrl_f", "F", "optional: vctrl node capacitance with the hold switch open (charge on it is lost)"),
    ("filter.droop_v_per_s", "V/s", "drift of the held filter voltage in standby (signed)"),
    ("fll.icp_a", "A", "FLL pump current at the code in use"),
    ("fll.icp_codes_a", "[A, A, A, A]", "FLL pump current at current codes 0 to 3 (fcode); "
     "needed by the fcode table and the logic bench"),
    ("fll.dead_zone_s", "s", "PFD dead zone"),
    ("fll.nudge_a", "A", "nudge current (raises vctrl)"),
    ("fll.divider_delay_s", "s", "ring edge to divided edge at the PFD"),
    ("noise.temperature_k", "K", "temperature for the filter resistor's 4kTR"),
    ("noise.reference_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "reference phase noise at f_ref"),
    ("noise.detector_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "gm pump noise as ring phase at the detector input"),
    ("noise.reference_receiver_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "optional: reference receiver timing noise as ring phase"),
    ("noise.pulser_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "optional: pulser timing noise as ring phase"),
    ("noise.sampler_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "optional: sampler kT/C as ring phase"),
    ("noise.buffer_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "output buffer, added at the output"),
    ("noise.ring_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "free-running ring and bias; -20 dB/decade beyond the points"),
    ("noise.ring_flicker_corner_hz", "Hz", "below it the ring falls at -30 dB/decade"),
    ("noise.bias_l_dbc_hz", "[[Hz, dBc/Hz], ...]", "optional: bias noise as ring phase, when not in ring_l_dbc_hz"),
)

CONTROL_WINDOW_V = (0.5, 1.2)

# Charge ratio of adjacent gain codes by design of the gmpump's mirror legs,
# used only where the gmpump bench gives neither code_charges nor code_step
DESIGN_CODE_STEP = 1.15


class ModelInputError(ValueError):
    """A model input that is missing, not finite or not usable."""


def load_params(path):
    """One corner and ratio's parameters from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: parameter file not found")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelInputError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(params, dict):
        raise ModelInputError(f"{path}: top level is not an object")
    return params


def value(params, name, default=None, required=True):
    """The number at a dotted name such as 'filter.r_ohm', checked finite."""
    node = params
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            if required:
                raise ModelInputError(f"model input {name} is missing")
            return default
        node = node[part]
    try:
        number = float(node)
    except (TypeError, ValueError):
        raise ModelInputError(f"model input {name} is not a number: {node!r}") from None
    if not math.isfinite(number):
        raise ModelInputError(f"model input {name} is not finite: {node!r}")
    return number


def positive(params, name, default=None, required=True):
    number = value(params, name, default, required)
    if number is not None and number <= 0:
        raise ModelInputError(f"model input {name} must be positive, not {number:g}")
    return number


def entry(params, name):
    """The raw entry at a dotted name, or a clear error when any part of it is missing."""
    node = params
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ModelInputError(f"model input {name} is missing")
        node = node[part]
    return node


def array(params, name, minimum_length=2):
    """A list of numbers at a dotted name, checked finite and long enough."""
    node = entry(params, name)
    try:
        values = np.asarray(node, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"model input {name} is not a list of numbers") from None
    if values.ndim != 1:
        raise ModelInputError(f"model input {name} is not a flat list")
    if values.size < minimum_length:
        raise ModelInputError(
            f"model input {name} has {values.size} values, needs at least {minimum_length}")
    if not np.all(np.isfinite(values)):
        raise ModelInputError(f"model input {name} holds a value that is not finite")
    return values


def ratio_of(params):
    ratio = value(params, "ratio")
    if ratio not in (8, 12):
        raise ModelInputError(f"model input ratio must be 8 or 12, not {ratio:g}")
    return int(ratio)


def lock_frequency(params):
    return ratio_of(params) * positive(params, "f_ref_hz")


# gain code

def code_charges(params):
    """Relative charge of gain codes 0 to 7.

    Taken from detector.code_charges when the gmpump bench gives it, else from
    geometric steps of detector.code_step, else from the design step of the
    gmpump's mirror legs (DESIGN_CODE_STEP), which the figures then name.
    """
    if "code_charges" in params.get("detector", {}):
        charges = array(params, "detector.code_charges", minimum_length=8)
        if charges.size != 8:
            raise ModelInputError(
                f"model input detector.code_charges has {charges.size} values, needs 8")
        if np.any(charges <= 0) or np.any(np.diff(charges) <= 0):
            raise ModelInputError("model input detector.code_charges must be positive and rise with the code")
        return charges
    step = positive(params, "detector.code_step", DESIGN_CODE_STEP, required=False)
    if step <= 1:
        raise ModelInputError(f"model input detector.code_step must exceed 1, not {step:g}")
    return step ** np.arange(8.0)


def code_scale(params, code):
    """Charge at a gain code over the charge at the code that measured the characteristic."""
    charges = code_charges(params)
    measured = value(params, "detector.gain_code")
    for name, number in (("gain code", code), ("detector.gain_code", measured)):
        if number != int(number) or not 0 <= int(number) <= 7:
            raise ModelInputError(f"model input {name} must be an integer 0 to 7, not {number}")
    return charges[int(code)] / charges[int(measured)]


# FLL pump current code

FLL_CODES = 4


def fll_code_currents(params):
    """FLL pump current at codes 0 to 3, from fll.icp_codes_a.

    A pump without a code gives one current four times, so the currents may
    repeat but never fall with the code.
    """
    currents = array(params, "fll.icp_codes_a", minimum_length=FLL_CODES)
    if currents.size != FLL_CODES:
        raise ModelInputError(
            f"model input fll.icp_codes_a has {currents.size} values, needs {FLL_CODES}")
    if np.any(currents <= 0) or np.any(np.diff(currents) < 0):
        raise ModelInputError("model input fll.icp_codes_a must be positive and never fall with the code")
    return currents


def with_fll_code(params, code):
    """A copy of the parameters whose FLL pump runs at one current code."""
    if code != int(code) or not 0 <= int(code) < FLL_CODES:
        raise ModelInputError(f"FLL current code must be an integer 0 to {FLL_CODES - 1}, not {code}")
    copy = dict(params)
    copy["fll"] = dict(params["fll"], icp_a=float(fll_code_currents(params)[int(code)]))
    return copy


# periodic tables

def periodic_table(params, lag_name, value_name, period_s):
    """Lag (s) and value arrays of a table over one ring period, last point dropped if it repeats the first."""
    lag = array(params, lag_name, minimum_length=4) * 1e-12
    values = array(params, value_name, minimum_length=4)
    if lag.size != values.size:
        raise ModelInputError(
            f"model inputs {lag_name} and {value_name} differ in length "
            f"({lag.size} and {values.size})")
    steps = np.diff(lag)
    if np.any(steps <= 0):
        at = np.flatnonzero(steps <= 0)[0] + 1
        raise ModelInputError(
            f"model input {lag_name} does not increase at index {at} "
            f"({lag[at - 1] * 1e12:g} then {lag[at] * 1e12:g} ps)")
    span = lag[-1] - lag[0]
    if span > period_s * 1.001:
        raise ModelInputError(
            f"model input {lag_name} spans {span * 1e12:.1f} ps, more than one ring period "
            f"({period_s * 1e12:.1f} ps)")
    if span < period_s * 0.8:
        raise ModelInputError(
            f"model input {lag_name} spans {span * 1e12:.1f} ps, less than one ring period "
            f"({period_s * 1e12:.1f} ps)")
    if span > period_s * 0.999:
        lag, values = lag[:-1], values[:-1]
    return lag, values


def periodic_interp(x, lag, values, period_s):
    """Linear interpolation of a table that repeats every period."""
    x = np.asarray(x, dtype=float)
    position = lag[0] + np.mod(x - lag[0], period_s)
    return np.interp(position, np.append(lag, lag[0] + period_s), np.append(values, values[0]))


def zero_crossings(lag, values, period_s, rising=True):
    """Lags where a periodic table crosses zero upwards (or downwards)."""
    lag_closed = np.append(lag, lag[0] + period_s)
    values_closed = np.append(values, values[0])
    before, after = values_closed[:-1], values_closed[1:]
    if rising:
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))
    fraction = -before[index] / (after[index] - before[index])
    return lag_closed[index] + fraction * (lag_closed[index + 1] - lag_closed[index])


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return np.mod(np.asarray(x) + period / 2, period) - period / 2


class Characteristic:
    """The detector's net charge a period against ring lag, with lag measured from its lock point."""

    def __init__(self, params):
        self.ratio = ratio_of(params)
        self.period_s = 1.0 / lock_frequency(params)
        lag, charge = periodic_table(params, "detector.lag_ps", "detector.charge_fc", self.period_s)
        charge = charge * 1e-15

        # find the lock point on the rising crossing
        rising = zero_crossings(lag, charge, self.period_s, rising=True)
        if rising.size == 0:
            raise ModelInputError(
                "model input detector.charge_fc has no rising zero crossing over the period")
        self.lock_offset_s = float(rising[np.argmin(np.abs(wrap(rising, self.period_s)))])
        self.lag = lag - self.lock_offset_s
        self.charge_c = charge

        # find the unstable falling crossing half a period away
        falling = zero_crossings(lag, charge, self.period_s, rising=False)
        if falling.size == 0:
            raise ModelInputError(
                "model input detector.charge_fc has no falling zero crossing over the period")
        distance = wrap(falling - self.lock_offset_s - self.period_s / 2, self.period_s)
        self.falling_lag_s = float(np.mod(
            falling[np.argmin(np.abs(distance))] - self.lock_offset_s, self.period_s))

        # take the slope at the lock point from the table unless it is given
        half_step = 0.5 * np.min(np.diff(lag))
        slope = (self.charge(half_step) - self.charge(-half_step)) / (2 * half_step)
        self.table_slope_c_per_s = float(slope)
        self.gain_c_per_s = value(params, "detector.charge_gain_fc_per_ps", slope * 1e3,
                                  required=False) * 1e-3
        if self.gain_c_per_s <= 0:
            raise ModelInputError("model input detector.charge_gain_fc_per_ps must be positive")

        # shift the quadrature table by the same lock offset
        quad_lag, quad = periodic_table(params, "detector.quad_lag_ps", "detector.quad",
                                        self.period_s)
        if np.any((quad < 0) | (quad > 1)):
            raise ModelInputError("model input detector.quad must hold 0 or 1")
        self.quad_lag = quad_lag - self.lock_offset_s
        self.quad_value = quad
        self.inwin_table = None
        if "inwin_low_ps" not in params.get("detector", {}) and "inwin_lag_ps" in params.get(
                "detector", {}):
            # the measured window misses the lock point, so its samples stand as they are
            lag, flags = periodic_table(params, "detector.inwin_lag_ps", "detector.inwin",
                                        self.period_s)
            self.inwin_table = (lag - self.lock_offset_s, flags)
            return
        self.inwin_low_s = value(params, "detector.inwin_low_ps") * 1e-12
        self.inwin_high_s = value(params, "detector.inwin_high_ps") * 1e-12
        if self.inwin_high_s <= self.inwin_low_s:
            raise ModelInputError("model inputs detector.inwin_low_ps and inwin_high_ps are reversed")

    def charge(self, lag_s):
        """Net pump charge in C at the measured gain code."""
        return periodic_interp(lag_s, self.lag, self.charge_c, self.period_s)

    def quad(self, lag_s):
        return periodic_interp(lag_s, self.quad_lag, self.quad_value, self.period_s) >= 0.5

    def inwin(self, lag_s):
        """Held value near zero, at either crossing, since the window sees only its size."""
        if self.inwin_table is not None:
            return periodic_interp(lag_s, *self.inwin_table, self.period_s) >= 0.5
        rising = wrap(lag_s, self.period_s)
        falling = wrap(np.asarray(lag_s) - self.falling_lag_s, self.period_s)
        return (((rising >= self.inwin_low_s) & (rising <= self.inwin_high_s))
                | ((-falling >= self.inwin_low_s) & (-falling <= self.inwin_high_s)))


# ring tuning

def tuning_rows(rows, name, least):
    """vctrl and frequency columns of [v, f_hz] rows, checked finite and rising."""
    try:
        rows = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"model input {name} is not a list of [v, f_hz] rows") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < least:
        raise ModelInputError(f"model input {name} needs at least {least} [v, f_hz] rows")
    if not np.all(np.isfinite(rows)):
        raise ModelInputError(f"model input {name} holds a value that is not finite")
    volts, hertz = rows[:, 0], rows[:, 1]
    if np.any(np.diff(volts) <= 0):
        at = np.flatnonzero(np.diff(volts) <= 0)[0] + 1
        raise ModelInputError(f"model input {name}: vctrl does not increase at row {at}")
    if np.any(np.diff(hertz) <= 0) or np.any(hertz <= 0):
        at = int(np.flatnonzero(np.diff(hertz) <= 0)[0] + 1) if np.any(np.diff(hertz) <= 0) else 0
        raise ModelInputError(
            f"model input {name}: frequency does not rise with vctrl at row {at} "
            f"({volts[at]:g} V)")
    return volts, hertz


class BandTuning:
    """Frequency against vctrl for one band, monotone cubic inside the table and linear beyond."""

    def __init__(self, rows, name):
        volts, hertz = tuning_rows(rows, name, least=2)
        self.volts = volts
        self.hertz = hertz
        self.curve = PchipInterpolator(volts, hertz)
        self.slope = self.curve.derivative()
        self.low_slope = float(self.slope(volts[0]))
        self.high_slope = float(self.slope(volts[-1]))

    def frequency(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.volts[0], self.volts[-1])
        f = self.curve(inside)
        f = f + np.where(v < self.volts[0], (v - self.volts[0]) * self.low_slope, 0.0)
        f = f + np.where(v > self.volts[-1], (v - self.volts[-1]) * self.high_slope, 0.0)
        return np.maximum(f, 1e6)

    def kvco(self, v):
        v = np.asarray(v, dtype=float)
        return self.slope(np.clip(v, self.volts[0], self.volts[-1]))

    def vctrl_for(self, f_hz):
        """vctrl where the band runs at f_hz, or None outside the table."""
        if not self.hertz[0] <= f_hz <= self.hertz[-1]:
            return None
        low, high = self.volts[0], self.volts[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.curve(middle) < f_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class LinearTuning:
    """Frequency against vctrl as a straight line through one point."""

    def __init__(self, vctrl_v, f_hz, kvco_hz_per_v):
        if kvco_hz_per_v <= 0:
            raise ModelInputError("ring.kvco_hz_per_v must be positive")
        self.vctrl_v = vctrl_v
        self.f_hz = f_hz
        self.k = kvco_hz_per_v

    def frequency(self, v):
        return np.maximum(self.f_hz + self.k * (np.asarray(v, dtype=float) - self.vctrl_v), 1e6)

    def kvco(self, v):
        return np.full_like(np.asarray(v, dtype=float), self.k)

    def vctrl_for(self, f_hz):
        return self.vctrl_v + (f_hz - self.f_hz) / self.k


def band_tunings(params):
    """Every band's tuning from ring.tuning, keyed by the integer code."""
    tables = params.get("ring", {}).get("tuning")
    if not tables:
        raise ModelInputError("model input ring.tuning is missing or empty")
    if not isinstance(tables, dict):
        raise ModelInputError("model input ring.tuning is not an object keyed by band code")
    tunings = {}
    for code, rows in tables.items():
        try:
            band = int(code)
        except ValueError:
            raise ModelInputError(f"model input ring.tuning has a key {code!r} that is not a band code") from None
        if not 0 <= band <= 7:
            raise ModelInputError(f"model input ring.tuning has band {band}, outside 0 to 7")
        tunings[band] = BandTuning(rows, f"ring.tuning.{code}")
    return tunings


def lock_tuning(params):
    """The ring's tuning at the lock point: the band's table if given, else the line through it."""
    band = int(value(params, "ring.band"))
    tables = params.get("ring", {}).get("tuning")
    if tables and str(band) in tables:
        return band_tunings(params)[band]
    return LinearTuning(value(params, "ring.vctrl_lock_v"), positive(params, "ring.f_lock_hz"),
                        positive(params, "ring.kvco_hz_per_v"))


def schema_text():
    """The schema as aligned text lines."""
    width = max(len(name) for name, _, _ in SCHEMA)
    return "\n".join(f"{name:<{width}}  {unit:<20}  {meaning}" for name, unit, meaning in SCHEMA)


def curve(params, name, minimum_length=1):
    """A list of [x, y] rows at a dotted name, x positive and rising."""
    node = entry(params, name)
    try:
        rows = np.asarray(node, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"model input {name} is not a list of [x, y] rows") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < minimum_length:
        raise ModelInputError(f"model input {name} needs at least {minimum_length} [x, y] rows")
    if not np.all(np.isfinite(rows)):
        raise ModelInputError(f"model input {name} holds a value that is not finite")
    if np.any(rows[:, 0] <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ModelInputError(f"model input {name}: offsets must be positive and rising")
    return rows[:, 0], rows[:, 1]


def check_params(params, noise=True, fll=True):
    """Every required entry present and usable; raises ModelInputError on the first fault.

    Without noise, the noise entries are not needed (corners where no jitter is judged).
    Without fll, the FLL's dead zone and divider delay are not needed (the sampling
    loop's figures alone: bandwidth, margin and relock).
    """
    if not isinstance(params, dict):
        raise ModelInputError("model parameters must be a JSON object")
    for name in ("f_ref_hz", "vdd", "ring.f_lock_hz", "ring.kvco_hz_per_v", "detector.pulse_delay_s",
                 "detector.pulse_width_s", "filter.r_ohm", "filter.c1_f", "filter.c2_f",
                 "fll.icp_a", "fll.nudge_a", "ring.start_delay_s")\
            + (("fll.dead_zone_s", "fll.divider_delay_s") if fll else ())\
            + (("noise.temperature_k", "noise.ring_flicker_corner_hz") if noise else ()):
        positive(params, name)
    for name in ("ring.vctrl_lock_v", "ring.band", "detector.gain_code", "filter.droop_v_per_s"):
        value(params, name)
    ratio_of(params)
    band_tunings(params)
    Characteristic(params)
    code_charges(params)
    for name in ("reference_l_dbc_hz", "detector_l_dbc_hz", "buffer_l_dbc_hz", "ring_l_dbc_hz"):
        if noise:
            curve(params, "noise." + name)
    return params
