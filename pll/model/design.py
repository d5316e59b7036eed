"""Loop design and figures"""

import math

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator
from scipy.optimize import brentq

from . import jitter as noise
from .loop import (FastLoopError, SamplingLoopGain, loop_figures, sampled_bandwidth_hz,
                   sampled_phase_margin_deg)
from .params import (CONTROL_WINDOW_V, FLL_CODES, Characteristic, ModelInputError, band_tunings,
                     check_params, code_scale, entry, fll_code_currents, lock_frequency, positive,
                     ratio_of, tuning_rows, value, with_fll_code, wrap)
from .plant import Plant
from .sampled import phase_step_response, standby_relock

TARGET_BANDWIDTH_HZ = 2.1e6
BANDWIDTH_SPREAD = (0.71, 1.41)
LOCK_BANDWIDTH_MIN_HZ = 1.5e6  # the specification's lowest bandwidth, held at every lock point
MARGIN_TARGET_DEG = 55.0
FLL_DAMPING = 0.7
FLL_DAMPING_RANGE = (0.7, 1.5)
# A damping of 1 or more lets the phase error of a frequency step approach zero from one side, so
# the divided edge creeps up to the dead zone's edge and never goes quiet; the table aims below it
FLL_QUIET_RANGE = (0.7, 0.9)
QUIET_PERIODS = 64


# filter from the gains

def filter_for(constant, delay_s, crossover_hz, stretch):
    """R, C1, C2 that put the filter's peak phase lead at the crossover.

    stretch is b = 1 + C1 / C2, the ratio of the pole to the zero; the zero
    sits at crossover / sqrt(b) and the pole at crossover x sqrt(b).
    """
    omega = 2 * math.pi * crossover_hz
    total = constant * math.sqrt(stretch) / omega ** 2
    c1 = total * (stretch - 1) / stretch
    c2 = total / stretch
    r = math.sqrt(stretch) / (omega * c1)
    return r, c1, c2


def centred_filter(loop, stretch, bandwidth_hz=TARGET_BANDWIDTH_HZ):
    """The filter of a given stretch whose closed loop has the target -3 dB bandwidth."""
    def excess(log_crossover):
        trial = loop.with_filter(*filter_for(loop.constant, loop.delay_s, 10 ** log_crossover, stretch))
        return math.log(sampled_bandwidth_hz(trial) / bandwidth_hz)
    low, high = math.log10(bandwidth_hz / 10), math.log10(bandwidth_hz)
    if excess(low) > 0 or excess(high) < 0:
        raise ModelInputError(f"no crossover gives a {bandwidth_hz / 1e6:g} MHz bandwidth at stretch {stretch:g}")
    crossover = 10 ** brentq(excess, low, high, xtol=1e-6)
    return loop.with_filter(*filter_for(loop.constant, loop.delay_s, crossover, stretch))


def gain_for_bandwidth(loop, bandwidth_hz):
    """Factor on the loop gain that gives a closed-loop bandwidth."""
    def excess(log_factor):
        return math.log(sampled_bandwidth_hz(loop.scaled(10 ** log_factor)) / bandwidth_hz)

    # widen the bracket in steps, since far above the target the sampled loop has no -3 dB point
    low, high = -0.25, 0.25
    while excess(low) > 0:
        low -= 0.25
        if low < -1.5:
            raise ModelInputError(f"no gain factor above 0.03 gives a {bandwidth_hz / 1e6:g} MHz bandwidth")
    while excess(high) < 0:
        high += 0.25
        if high > 1.5:
            raise ModelInputError(f"no gain factor below 30 gives a {bandwidth_hz / 1e6:g} MHz bandwidth")
    return 10 ** brentq(excess, low, high, xtol=1e-6)


def spread_margins(loop, bandwidth_hz=TARGET_BANDWIDTH_HZ, spread=BANDWIDTH_SPREAD):
    """Phase margins at the two ends of the bandwidth spread."""
    return [sampled_phase_margin_deg(loop.scaled(gain_for_bandwidth(loop, bandwidth_hz * end)))
            for end in spread]


def choose_filter(params, bandwidth_hz=TARGET_BANDWIDTH_HZ, margin_deg=MARGIN_TARGET_DEG,
                  stretches=None, gain_code=None):
    """R, C1, C2 centring the bandwidth, with the least C1 that keeps the margin over the spread.

    The filter is placed for the loop at the params' lock point, at gain_code
    (default: the code at which the characteristic was measured).
    The smallest stretch b (and so the smallest C1) whose margin stays at
    margin_deg or more at both ends of the 0.71 to 1.41 bandwidth spread is
    chosen; if none does, the one with the best worst margin.
    """
    loop = SamplingLoopGain.from_params(params, gain_code=gain_code)
    stretches = stretches if stretches is not None else np.geomspace(4, 60, 25)
    best = None
    for stretch in stretches:
        trial = centred_filter(loop, stretch, bandwidth_hz)
        worst = min(spread_margins(trial, bandwidth_hz))
        if best is None or worst > best[1]:
            best = (trial, worst, stretch)
        if worst >= margin_deg:
            best = (trial, worst, stretch)
            break
    trial, worst, stretch = best
    figures = loop_figures(trial)
    return {"r_ohm": float(trial.r_ohm), "c1_f": float(trial.c1_f), "c2_f": float(trial.c2_f),
            "stretch": float(stretch),
            "worst_spread_margin_deg": worst, **figures}


def fll_current(params, r_ohm=None, c1_f=None, damping=FLL_DAMPING):
    """FLL pump current for the damping at the lowest Kvco among the band lock points.

    The FLL is a charge-pump loop through the divider on the shared filter:
    wn^2 = Icp Kvco / (N C1) with Kvco in Hz/V, and damping = R C1 wn / 2.
    """
    r = r_ohm if r_ohm is not None else positive(params, "filter.r_ohm")
    c1 = c1_f if c1_f is not None else positive(params, "filter.c1_f")
    points = lock_points(params)
    if not points:
        raise ModelInputError("no band reaches ratio x f_ref inside the control window")
    kvco = min(point["kvco_hz_per_v"] for point in points)
    ratio = ratio_of(params)
    omega = 2 * damping / (r * c1)
    return {"icp_a": omega ** 2 * ratio * c1 / kvco, "kvco_hz_per_v": kvco, "damping": damping}


def choose_values(params, gain_code=None, bandwidth_hz=TARGET_BANDWIDTH_HZ):
    """R, C1, C2 for the sampling loop and the FLL pump current for that filter."""
    chosen = choose_filter(params, bandwidth_hz, gain_code=gain_code)
    pump = fll_current(params, chosen["r_ohm"], chosen["c1_f"])
    return {**chosen, "icp_a": pump["icp_a"], "fll_kvco_hz_per_v": pump["kvco_hz_per_v"],
            "fll_damping": pump["damping"]}


def fll_damping(params, kvco_hz_per_v, icp_a=None):
    """Damping of the FLL alone: zeta = (R C1 / 2) sqrt(Icp Kvco / (N C1)), Kvco in Hz/V."""
    r, c1 = positive(params, "filter.r_ohm"), positive(params, "filter.c1_f")
    icp = icp_a if icp_a is not None else positive(params, "fll.icp_a")
    return r * c1 / 2 * math.sqrt(icp * kvco_hz_per_v / (ratio_of(params) * c1))


# FLL pump current code

def fll_code_dampings(params):
    """The FLL's damping at every band's lock point, at each of the pump's current codes."""
    currents = fll_code_currents(params)
    return [{**point, "damping": [fll_damping(params, point["kvco_hz_per_v"], current)
                                  for current in currents]}
            for point in lock_points(params)]


def damping_distance(damping, target=FLL_DAMPING_RANGE):
    """Distance of a damping from the range's geometric centre, on a log scale."""
    return abs(math.log(damping / math.sqrt(target[0] * target[1])))


def damping_excess(damping, target=FLL_DAMPING_RANGE):
    """How far a damping lies outside the range on a log scale, 0 inside it."""
    return max(0.0, math.log(target[0] / damping), math.log(damping / target[1]))


def fll_code_table(params_by_corner_and_ratio, target=FLL_DAMPING_RANGE, quiet=FLL_QUIET_RANGE):
    """The FLL pump's current code for each band and ratio, from each corner's lock points.

    A band's code covers every corner at which that band reaches ratio x f_ref
    inside the control window, since a band step or an override can hand any
    of them to the FLL. The code is chosen in this order: the damping within
    the target range at the corners where the search itself picks the band,
    then at the band's other corners, then within the quiet range (where the
    FLL alone goes quiet) at the search's corners and then at the others, each
    as near the range as the codes allow on a log scale; the last choice is the
    worst distance from the quiet range's geometric centre. Bands that lock at
    no corner take the code of the nearest band that does. Returns the table
    and one row for each band, corner and ratio with the chosen code.
    """
    cases = params_cases(params_by_corner_and_ratio)
    points = [(corner, ratio, searched_band(params), point) for corner, ratio, params in cases
              for point in fll_code_dampings(params)]

    def score(here, code):
        dampings = [point["damping"][code] for _, point in here]
        first = [point["damping"][code] for searched, point in here if point["band"] == searched]
        return (max([damping_excess(d, target) for d in first], default=0.0),
                max(damping_excess(d, target) for d in dampings),
                max([damping_excess(d, quiet) for d in first], default=0.0),
                max(damping_excess(d, quiet) for d in dampings),
                max(damping_distance(d, quiet) for d in dampings))

    table = {}
    for ratio in sorted({ratio for _, ratio, _ in cases}):
        codes = {}
        for band in range(8):
            here = [(searched, point) for _, r, searched, point in points
                    if r == ratio and point["band"] == band]
            if here:
                codes[band] = min(range(FLL_CODES), key=lambda code: score(here, code))
        if not codes:
            raise ModelInputError(f"no band locks at ratio {ratio} at any corner")
        table[ratio] = [codes[min(codes, key=lambda b: (abs(b - band), b))] for band in range(8)]
    rows = []
    for corner, ratio, searched, point in points:
        code = table[ratio][point["band"]]
        damping = point["damping"][code]
        rows.append({"corner": corner, "ratio": ratio, "band": point["band"],
                     "searched": point["band"] == searched,
                     "vctrl_v": point["vctrl_v"], "kvco_hz_per_v": point["kvco_hz_per_v"],
                     "fcode": code, "damping": damping,
                     "inside": target[0] <= damping <= target[1],
                     "quiet": quiet[0] <= damping <= quiet[1]})
    return {"table": table, "rows": rows, "target": list(target), "quiet": list(quiet)}


def fll_damping_figures(params, fcodes):
    """Lowest and highest FLL damping over the bands that lock, each band at its table code.

    fcodes holds the table's code for bands 0 to 7 at this ratio. Only the
    bands whose tuning the parameters hold are seen. The measured lock band,
    when its tuning points do not bracket the target (the lock search's last
    three points may not), counts at its measured lock point.
    """
    if len(fcodes) != 8 or any(code != int(code) or not 0 <= int(code) < FLL_CODES for code in fcodes):
        raise ModelInputError(f"the FLL code table needs eight codes 0 to {FLL_CODES - 1}, not {fcodes!r}")
    points = fll_code_dampings(params)
    ring = params.get("ring", {})
    measured = str(ring.get("band")) in ring.get("tuning", {})
    if measured and all(point["band"] != int(ring["band"]) for point in points):
        kvco = positive(params, "ring.kvco_hz_per_v")
        points.append({"band": int(ring["band"]),
                       "damping": [fll_damping(params, kvco, current)
                                   for current in fll_code_currents(params)]})
    rows = [(point["damping"][int(fcodes[point["band"]])], point["band"]) for point in points]
    if not rows:
        raise ModelInputError("no band reaches ratio x f_ref inside the control window")
    low, high = min(rows), max(rows)
    return {"fll_damping_min": low[0], "fll_damping_min_band": low[1],
            "fll_damping_max": high[0], "fll_damping_max_band": high[1],
            "fll_damping_bands": len(rows)}


# lock points and the gain table

def lock_points(params, window=CONTROL_WINDOW_V):
    """Every band that runs at ratio x f_ref inside the control window, with its vctrl and Kvco."""
    target = lock_frequency(params)
    points = []
    for band, tuning in sorted(band_tunings(params).items()):
        v = tuning.vctrl_for(target)
        if v is not None and window[0] <= v <= window[1]:
            points.append({"band": band, "vctrl_v": float(v), "kvco_hz_per_v": float(tuning.kvco(v))})
    return points


def band_loop(params, band, vctrl_v, gain_code):
    """The sampling loop at one band's lock point and a gain code."""
    tuning = band_tunings(params)[band]
    kvco_per_f = float(tuning.kvco(vctrl_v)) / lock_frequency(params)
    return SamplingLoopGain.from_params(params, gain_code=gain_code, kvco_per_f=kvco_per_f)


def bandwidth_and_margin(loop):
    """Sampled bandwidth and margin, infinite and minus infinite for a loop too fast to sample."""
    try:
        return sampled_bandwidth_hz(loop), sampled_phase_margin_deg(loop)
    except FastLoopError:
        return math.inf, -math.inf


def drift_points(vctrl_v, drift_v, window=CONTROL_WINDOW_V):
    """The lock point and its drift either side, kept inside the window."""
    return sorted({vctrl_v, max(window[0], vctrl_v - drift_v), min(window[1], vctrl_v + drift_v)})


def params_cases(params_by_corner_and_ratio):
    """(corner, ratio, params) from {corner: {ratio: params}} or {(corner, ratio): params}."""
    if not isinstance(params_by_corner_and_ratio, dict) or not params_by_corner_and_ratio:
        raise ModelInputError("gain_table needs a non-empty dict of parameters by corner and ratio")
    cases = []
    for key, item in params_by_corner_and_ratio.items():
        if isinstance(key, tuple):
            cases.append((str(key[0]), int(key[1]), item))
            continue
        if not isinstance(item, dict):
            raise ModelInputError(f"parameters under {key!r} are not an object")
        for ratio, params in item.items():
            cases.append((str(key), int(ratio), params))
    for corner, ratio, params in cases:
        check_params(params, noise=False)
        if ratio_of(params) != ratio:
            raise ModelInputError(f"parameters under {corner} ratio {ratio} say ratio {ratio_of(params)}")
    return cases


def gain_table(params_by_corner_and_ratio, bandwidth_hz=TARGET_BANDWIDTH_HZ, drift_v=0.15):
    """The gain code for each band and ratio that centres the closed-loop bandwidth.

    A band's code covers every corner where the logic's search picks that band,
    at its lock point and drift_v either side (drift in lock with the code
    frozen). Among the codes that hold at least LOCK_BANDWIDTH_MIN_HZ at every
    lock point of the band (all codes if none does), the code minimises the
    worst ratio of bandwidth to target on a log scale. A band that is steep at
    its foot and flat at its top would otherwise take a code that leaves the
    lock point itself too slow to settle. Bands that never lock take the code
    of the nearest band that does. Returns the table and, for each corner and
    ratio, the worst band choice with the table's code.
    """
    cases = params_cases(params_by_corner_and_ratio)
    loops = {}
    for corner, ratio, params in cases:
        searched = searched_band(params)
        for point in [p for p in lock_points(params) if p["band"] == searched]:
            for v in drift_points(point["vctrl_v"], drift_v):
                for code in range(8):
                    loop = band_loop(params, point["band"], v, code)
                    loops[(corner, ratio, point["band"], v, code)] = (
                        *bandwidth_and_margin(loop), point["vctrl_v"])

    # choose each band's code
    table = {}
    for ratio in sorted({ratio for _, ratio, _ in cases}):
        codes = {}
        for band in range(8):
            keys = [key for key in loops if key[1] == ratio and key[2] == band]
            if not keys:
                continue
            def worst(code):
                return max(abs(math.log(loops[key][0] / bandwidth_hz)) for key in keys if key[4] == code)

            def holds(code):
                return all(loops[key][0] >= LOCK_BANDWIDTH_MIN_HZ for key in keys
                           if key[4] == code and key[3] == loops[key][2])
            allowed = [code for code in range(8) if holds(code)] or list(range(8))
            codes[band] = min(allowed, key=worst)
        if not codes:
            raise ModelInputError(f"no band locks at ratio {ratio} at any corner")
        table[ratio] = [codes[min(codes, key=lambda b: (abs(b - band), b))] for band in range(8)]

    # worst band choice per corner with the table's code
    report = {}
    for corner, ratio, params in cases:
        rows = [(key, loops[key]) for key in loops
                if key[0] == corner and key[1] == ratio and key[4] == table[ratio][key[2]]]
        if not rows:
            report[(corner, ratio)] = {"locks": False}
            continue
        bandwidths = [row[1][0] for row in rows]
        low = min(rows, key=lambda row: row[1][0])
        high = max(rows, key=lambda row: row[1][0])
        margin = min(rows, key=lambda row: row[1][1])
        report[(corner, ratio)] = {
            "locks": True,
            "bandwidth_low_mhz": low[1][0] / 1e6, "bandwidth_high_mhz": high[1][0] / 1e6,
            "low_at": {"band": low[0][2], "vctrl_v": low[0][3], "lock_vctrl_v": low[1][2]},
            "high_at": {"band": high[0][2], "vctrl_v": high[0][3], "lock_vctrl_v": high[1][2]},
            "phase_margin_low_deg": margin[1][1],
            "margin_at": {"band": margin[0][2], "vctrl_v": margin[0][3]},
            "spread": max(bandwidths) / bandwidth_hz, "spread_low": min(bandwidths) / bandwidth_hz}
    return {"table": table, "by_corner": report, "drift_v": drift_v,
            "bandwidth_target_mhz": bandwidth_hz / 1e6}


def centring_code(params, bandwidth_hz=TARGET_BANDWIDTH_HZ):
    """The gain code closest to the target bandwidth at the params' own lock point."""
    band, v = int(value(params, "ring.band")), value(params, "ring.vctrl_lock_v")
    tunings = band_tunings(params)
    if band not in tunings:
        return min(range(8), key=lambda code: abs(math.log(bandwidth_and_margin(
            SamplingLoopGain.from_params(params, gain_code=code))[0] / bandwidth_hz)))
    return min(range(8), key=lambda code: abs(math.log(
        bandwidth_and_margin(band_loop(params, band, v, code))[0] / bandwidth_hz)))


# time-domain figures

def step_response(params, start_lag_s, start_freq_offset_hz=0.0, periods=100, gain_code=None):
    """Per-reference-period phase error (s, from the lock point) after the sampling loop starts."""
    for name, number in (("start_lag_s", start_lag_s), ("start_freq_offset_hz", start_freq_offset_hz)):
        try:
            number = float(number)
        except (TypeError, ValueError):
            raise ModelInputError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(number):
            raise ModelInputError(f"{name} is not finite: {number!r}")
    response = phase_step_response(params, float(start_lag_s) * 1e12, float(start_freq_offset_hz),
                                   periods=periods, gain_code=gain_code)
    return {"time_s": response["time_s"], "phase_error_s": response["lag_ps"] * 1e-12,
            "vctrl_v": response["vctrl_v"], "f_ring_hz": response["f_ring_hz"],
            "charge_c": response["charge_fc"] * 1e-15}


def agreement_pct(model_error_s, transistor_error_s, step_s):
    """Largest cycle-by-cycle difference as a share of the step, in percent."""
    model = np.asarray(model_error_s, dtype=float)
    transistor = np.asarray(transistor_error_s, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ModelInputError(
            f"responses differ in length or are empty ({model.size} and {transistor.size} periods)")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ModelInputError("a response holds a value that is not finite")
    if not step_s or not math.isfinite(step_s):
        raise ModelInputError(f"step must be finite and non-zero, not {step_s!r}")
    return float(np.max(np.abs(model - transistor)) / abs(step_s) * 100)


def fll_settling(params, band, periods=4000, seed=1, fcode=None):
    """Time from preset release until the PFD has stayed quiet for 64 periods, FLL alone.

    With fcode the pump runs at that current code, else at fll.icp_a.
    """
    if fcode is not None:
        params = with_fll_code(params, fcode)
    plant = Plant({ratio_of(params): params, **{r: params_for_other(params, r)
                                                 for r in (8, 12) if r != ratio_of(params)}},
                  seed=seed)
    controls = dict(bias_en=1, ring_en=1, div_en=0, sspd_en=0, fll_en=0,
                    ratio12=int(ratio_of(params) == 12), band=band,
                    gain=int(value(params, "detector.gain_code")), preset=1, c1_hold=0,
                    pfd_clear=1, nudge=0)
    for _ in range(4):
        plant.step(controls)
    controls.update(preset=0, div_en=1, fll_en=1)
    quiet = 0
    last_seen = 0
    for k in range(periods):
        out = plant.step(controls)
        if out["seen"]:
            quiet, last_seen = 0, k + 1
        else:
            quiet += 1
        if quiet >= QUIET_PERIODS:
            t_ref = 1.0 / positive(params, "f_ref_hz")
            return {"settle_s": last_seen * t_ref, "f_ring_hz": out["f_ring_hz"],
                    "error_ppm": (out["f_ring_hz"] / lock_frequency(params) - 1) * 1e6}
    return {"settle_s": math.inf, "f_ring_hz": out["f_ring_hz"],
            "error_ppm": (out["f_ring_hz"] / lock_frequency(params) - 1) * 1e6}


def params_for_other(params, ratio):
    """A stand-in for the ratio that a run does not use, since Plant holds both."""
    other = dict(params)
    other["ratio"] = ratio
    other["ring"] = dict(params["ring"], f_lock_hz=ratio * positive(params, "f_ref_hz"))
    period_scale = ratio_of(params) / ratio
    detector = dict(params["detector"])
    for name in ("lag_ps", "quad_lag_ps", "inwin_lag_ps"):
        if name in detector:
            detector[name] = [x * period_scale for x in detector[name]]
    other["detector"] = detector
    return other


def searched_band(params):
    """The band that the logic's search picks: the one nearest the target at the preset voltage."""
    target = lock_frequency(params)
    preset = positive(params, "vdd") / 2
    tunings = band_tunings(params)
    if not tunings:
        raise ModelInputError("no band tuning curves, so the searched band is unknown")
    return min(tunings, key=lambda band: abs(tunings[band].frequency(preset) - target))


def fll_settle_worst(params, periods=4000, fcodes=None):
    """FLL settling in the band that the search picks (the logic runs the FLL there alone).

    Bands that lock far from the preset voltage are never handed to the FLL by
    the search, so they do not set the band-step timeout. With fcodes (the
    table's code for bands 0 to 7) the pump runs at the band's code.
    """
    points = {point["band"]: point for point in lock_points(params)}
    band = searched_band(params)
    if band not in points:
        raise ModelInputError(f"the searched band {band} does not reach ratio x f_ref inside "
                              "the control window")
    fcode = None if fcodes is None else int(fcodes[band])
    results = {band: fll_settling(params, band, periods, fcode=fcode)}
    return {"worst_s": results[band]["settle_s"], "worst_band": band, "by_band": results}


def fractional_lock(params, start_offset=-0.023, start_lags=8, periods=4000):
    """Where the sampling loop alone settles from a start off frequency, as a multiple of f_ref.

    The sampled characteristic repeats every ring period, so at p/q x f_ref
    the samples cycle through q phases and only its harmonics of order q
    leave a mean charge; a characteristic with such harmonics can hold the
    ring there. Returns the final multiple and its nearest fraction with a
    denominator of at most 12 for each start lag.
    """
    from fractions import Fraction
    from .sampled import SamplingLoop

    loop = SamplingLoop(params)
    start = loop.tuning.vctrl_for(lock_frequency(params) * (1 + start_offset))
    if start is None:
        raise ModelInputError(f"band {int(value(params, 'ring.band'))} does not reach a start {start_offset:+.1%} off")
    lags = np.arange(start_lags) / start_lags * loop.period
    record = loop.run(lags, np.full(start_lags, start), periods, first_pulse=False)
    f_ref = positive(params, "f_ref_hz")
    tail = record["f_hz"][-periods // 4:]
    multiples = tail.mean(axis=0) / f_ref
    fractions = [Fraction(float(m)).limit_denominator(12) for m in multiples]
    locked = [abs(float(fraction) - m) * f_ref < 2e-6 * m * f_ref for fraction, m in zip(fractions, multiples)]
    return {"multiple": multiples, "fraction": fractions, "held": locked,
            "ripple_hz": tail.std(axis=0)}


# lock region

REGION_SPAN_V = 0.25
REGION_POINTS = 11
REGION_GRID = 26
REGION_KVCO_TOLERANCE = 0.25


def region_voltages(vctrl_v, span_v=REGION_SPAN_V, points=REGION_POINTS):
    """The vctrl points at which the lock band's tuning is measured."""
    return [float(v) for v in np.linspace(vctrl_v - span_v, vctrl_v + span_v, points)]


class RegionTuning:
    """The lock band's frequency against vctrl over the lock region, a monotone cubic through the points.

    A polynomial over the whole region misses the steep foot and the flat top
    of a band by a few percent, and its slope at the ends by much more. Where
    the monotone cubic's end rule gives zero slope (a flat foot, whose chords
    bend too fast), the end interval's chord slope stands in, an upper bound
    there.
    """

    def __init__(self, rows, name="ring.lock_region"):
        volts, hertz = tuning_rows(rows, name, least=4)
        self.volts, self.hertz = volts, hertz
        slopes = PchipInterpolator(volts, hertz).derivative()(volts)
        chords = np.diff(hertz) / np.diff(volts)
        for end, chord in ((0, chords[0]), (-1, chords[-1])):
            if slopes[end] <= 0:
                slopes[end] = chord
        self.slope = CubicHermiteSpline(volts, hertz, slopes).derivative()

    def kvco(self, v):
        v = np.asarray(v, dtype=float)
        if np.any(v < self.volts[0] - 1e-9) or np.any(v > self.volts[-1] + 1e-9):
            raise ModelInputError(f"vctrl {v} lies outside the measured lock region "
                                  f"{self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        return self.slope(np.clip(v, self.volts[0], self.volts[-1]))


def region_figures(params, gain_code, grid=REGION_GRID, tolerance=REGION_KVCO_TOLERANCE):
    """Sampled bandwidth and margin over the measured lock region at one gain code.

    Each vctrl of the region is a lock point of the band (after the search's
    band choice or drift in lock), so the ring still runs at ratio x f_ref and
    only Kvco changes. The fit's Kvco at the lock vctrl must agree with the
    lock point's own within tolerance, or the region's points are not the
    lock band's.
    """
    tuning = RegionTuning(entry(params, "ring.lock_region"))
    lock_v = value(params, "ring.vctrl_lock_v")
    lock_kvco = positive(params, "ring.kvco_hz_per_v")
    if not tuning.volts[0] <= lock_v <= tuning.volts[-1]:
        raise ModelInputError(f"lock vctrl {lock_v:.3f} V lies outside the measured lock region")
    fitted = float(tuning.kvco(lock_v))
    error = fitted / lock_kvco - 1
    if abs(error) > tolerance:
        raise ModelInputError(f"the lock region's Kvco at the lock vctrl, {fitted * 1e-6:.1f} MHz/V, "
                              f"is {error:+.0%} off the lock point's {lock_kvco * 1e-6:.1f} MHz/V")

    rows = []
    for v in np.linspace(tuning.volts[0], tuning.volts[-1], grid):
        kvco = float(tuning.kvco(v))
        if kvco <= 0:
            raise ModelInputError(f"the lock region's fitted Kvco is not positive at {v:.3f} V")
        loop = SamplingLoopGain.from_params(params, gain_code=gain_code,
                                            kvco_per_f=kvco / lock_frequency(params))
        rows.append((float(v), kvco, sampled_bandwidth_hz(loop), sampled_phase_margin_deg(loop)))
    low = min(rows, key=lambda row: row[2])
    high = max(rows, key=lambda row: row[2])
    margin = min(rows, key=lambda row: row[3])
    return {"bandwidth_low_mhz": low[2] / 1e6, "bandwidth_low_at_v": low[0],
            "bandwidth_high_mhz": high[2] / 1e6, "bandwidth_high_at_v": high[0],
            "phase_margin_low_deg": margin[3], "phase_margin_low_at_v": margin[0],
            "kvco_low_mhz_per_v": min(row[1] for row in rows) * 1e-6,
            "kvco_high_mhz_per_v": max(row[1] for row in rows) * 1e-6,
            "kvco_fit_lock_mhz_per_v": fitted * 1e-6, "kvco_fit_error_pct": error * 100,
            "region_low_v": float(tuning.volts[0]), "region_high_v": float(tuning.volts[-1])}


# figures for the model bench

RELOCK_SPAN_S = 2500 / 50e6


def figures(params, gain_code=None, relock=True, fll=True, jitter=True, relock_margin=2.0,
            fll_margin=2.0, region=None, fcodes=None):
    """The model bench's figures at one corner and ratio.

    The loop figures are the sampled loop's, the continuous form's beside
    them. With a lock region (ring.lock_region; region=True requires it),
    bandwidth_mhz and phase_margin_deg are the region's lowest and
    bandwidth_high_mhz its highest, the lock point's figures beside them;
    crossover_mhz and peaking_db stay the lock point's. With fcodes (the FLL
    code table's eight codes at this ratio) the FLL runs at each band's code.
    """
    check_params(params, noise=jitter, fll=fll)
    code = centring_code(params) if gain_code is None else int(gain_code)
    band, v = int(value(params, "ring.band")), value(params, "ring.vctrl_lock_v")
    loop = (band_loop(params, band, v, code) if band in band_tunings(params)
            else SamplingLoopGain.from_params(params, gain_code=code))
    result = {"corner": params.get("corner", ""), "ratio": ratio_of(params), "gain_code": code}
    result.update(loop_figures(loop))
    result["bandwidth_lock_mhz"] = result["bandwidth_mhz"]
    result["phase_margin_lock_deg"] = result["phase_margin_deg"]
    if region is None:
        region = "lock_region" in params.get("ring", {})
    if region:
        worst = region_figures(params, code)
        result.update(worst)
        result["bandwidth_mhz"] = worst["bandwidth_low_mhz"]
        result["phase_margin_deg"] = worst["phase_margin_low_deg"]
    estimate = noise.jitter(loop, params) if jitter else None
    if estimate is not None:
        result.update({"jitter_ps": estimate["jitter_ps"], "jitter_by_source_ps": estimate["by_source_ps"],
                       "ring_at_1mhz_dbc_hz": estimate["ring_at_1mhz_dbc_hz"],
                       "ring_target_at_1mhz_dbc_hz": estimate["ring_target_at_1mhz_dbc_hz"],
                       "jitter_note": estimate["note"],
                       "note": "jitter_ps is an " + estimate["note"]})
    detector = Characteristic(params)
    result["table_slope_fc_per_ps"] = detector.table_slope_c_per_s * 1e3
    if "code_charges" not in params["detector"] and "code_step" not in params["detector"]:
        result["code_note"] = "gain code steps are the gmpump's design step, not measured"

    t_ref = 1.0 / positive(params, "f_ref_hz")
    if relock:
        relocking = standby_relock(params, gain_code=code)
        result.update({"relock_ns": relocking["worst_ns"], "relock_design_ns": relocking["design_worst_ns"],
                       "relock_worst_lag_ps": relocking["worst_lag_ps"],
                       "relock_worst_droop_v": relocking["worst_droop_v"]})
        if math.isfinite(relocking["worst_ns"]):
            result["relock_timeout_s"] = relocking["worst_ns"] * 1e-9 * relock_margin
            result["relock_timeout_cycles"] = math.ceil(result["relock_timeout_s"] / t_ref)
        else:
            result["relock_note"] = "the loop does not relock within the simulated span"
    if fll:
        settling = fll_settle_worst(params, fcodes=fcodes)
        result.update({"fll_settle_s": settling["worst_s"], "fll_worst_band": settling["worst_band"]})
        if math.isfinite(settling["worst_s"]):
            result["fll_timeout_s"] = settling["worst_s"] * fll_margin
            result["fll_timeout_cycles"] = math.ceil(result["fll_timeout_s"] / t_ref)
        else:
            result["fll_note"] = (f"the FLL never goes quiet in band {settling['worst_band']} "
                                  "within the simulated span")
        points = lock_points(params)
        result["fll_damping_low"] = min(fll_damping(params, p["kvco_hz_per_v"]) for p in points)
        if fcodes is not None:
            result.update(fll_damping_figures(params, fcodes))
    return result
