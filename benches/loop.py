"""Model and closed-loop benches"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import blocks, measure, noise, passives  # noqa: E402
from pll.model import design, params as model_params, table  # noqa: E402
from pll.model import sampled as sampled_model  # noqa: E402
from pll.model.jitter import REFERENCE_L_DBC_HZ  # noqa: E402

F_REF = blocks.F_REF
T_REF = blocks.T_REF
RING_ENABLE = blocks.RING_ENABLE
START_OFFSET_HZ = 0.6e6
LEAST_OFFSET_HZ = 0.5e6
START_LAG_S = 300e-12
LEAST_LAG_S = 200e-12
SSPD_AT = 121e-9
SETTLED_WITHIN_S = 1e-12
LOCK_WINDOW_S = 0.5e-6
LONGEST_RUN_S = 3.0e-6
FIRST_CHECK_S = 1.0e-6
CHECK_EVERY_S = 0.25e-6
SETTLED_DRIFT_S = 0.25e-12
EARLIER_DRIFT_S = 0.5e-12
STATIC_LIMIT_PS = 100.0
PFD_DECK = ROOT / "benches" / "pfd.sp"
GAIN_TABLE = ROOT / "pll" / "model" / "gain_table.json"
CORE = ROOT / "spice" / "pll_core.sp"
CORE_PORTS = ("vdd vss ref bias_en ring_en div_en sspd_en fll_en ratio12 band0 band1 band2 "
              "gain0 gain1 gain2 fcode0 fcode1 preset c1_hold pfd_clear nudge clk_cmd clk_dqs div_clk seen "
              "quad inwin vctrl")
NOISE_CORNERS_FROM = ROOT / "signoff" / "pll.limits.toml"
DESIGN_INPUTS = "PLL_MODEL_DESIGN_INPUTS"  # set to 1 by `make gain-table`


class BenchError(Exception):
    """A bench step that failed or gave no usable result."""


def log(text):
    print(f"[loop] {text}", file=sys.stderr, flush=True)


# Gain table

def table_code(band, ratio, path=GAIN_TABLE):
    """Gain code that the logic's table gives for a band and ratio."""
    try:
        return table.code_for(band, ratio, path)
    except model_params.ModelInputError as error:
        raise BenchError(str(error)) from None


# Start of the closed-loop run

def reference_rises(ring_edges, sample_at, lag_s, ref_delay, stop):
    """Source edges whose first sample after sample_at finds the ring lag_s late.

    The ring edges come from the ring-alone run at the start vctrl, so the
    lag holds for the first sample only; the ring runs off frequency after it.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    nearest = ring_edges[np.argmin(np.abs(ring_edges - sample_at))]
    first = nearest - lag_s - ref_delay
    count = int(math.ceil((stop - first) / T_REF)) + 1
    before = int(math.floor((first - 2e-9) / T_REF))
    return first + T_REF * np.arange(-before, count)


def settling_control(step, stop, period, threshold, first_check):
    """ngspice control lines that run the settling transient only as long as settling needs.

    The run pauses at first_check and then every CHECK_EVERY_S. At each pause it
    reads the ring's lag at reference edges 0.5 us apart. The run ends once the
    lag has moved by less than SETTLED_DRIFT_S over the last lock window (0.5 ppm
    of frequency against the lock test's 2 ppm) and by less than EARLIER_DRIFT_S
    over the window a check earlier, or else at stop. ngspice keeps a measured
    time to seven digits, a picosecond at 2 us, so each lag is measured as one
    trig-targ interval rather than as the difference of two measured times.
    """
    ahead = (LOCK_WINDOW_S + CHECK_EVERY_S + 25e-9, LOCK_WINDOW_S + 25e-9,
             CHECK_EVERY_S + 25e-9, 25e-9)
    lines = [f"let per = {period:.9g}", f"let tstop = {stop:.9g}",
             f"let tcheck = {first_check:.9g}", "let going = 1", "let count = 0",
             f"stop when time > {first_check:.9g}", blocks.tran(step, stop),
             "while going", "  let k = count", "  set n = $&k"]
    for number, back in enumerate(ahead):
        lines += [f"  let at{number} = tcheck - {back:.9g}",
                  f"  meas tran ref{number}_$n when v(ref)={threshold:.6g} rise=1 td=$&at{number}",
                  f"  let ra{number} = ref{number}_$n",
                  f"  meas tran lag{number}_$n trig v(ref) val={threshold:.6g} rise=1 "
                  f"td=$&at{number} targ v(ringdiff) val=0 rise=1 td=$&ra{number}",
                  f"  let lag{number} = lag{number}_$n"]
    lines += ["  let d1 = lag3 - lag1", "  let d1 = d1 - per * floor(d1 / per + 0.5)",
              "  let d0 = lag2 - lag0", "  let d0 = d0 - per * floor(d0 / per + 0.5)",
              "  echo settling check at $&tcheck s: drift $&d1 s, a check earlier $&d0 s",
              f"  if abs(d1) < {SETTLED_DRIFT_S:.3g} and abs(d0) < {EARLIER_DRIFT_S:.3g}",
              "    let going = 0",
              "  else",
              f"    let tcheck = tcheck + {CHECK_EVERY_S:.9g}",
              "    delete all",
              "    if tcheck < tstop",
              "      stop when time > $&tcheck",
              "    else",
              "      let going = 0",
              "    end",
              "    resume",
              "  end",
              "  let count = count + 1",
              "end"]
    return lines


def settle_time(time_s, error_s, within_s=SETTLED_WITHIN_S):
    """First time from which every later error stays within within_s of zero."""
    error_s = np.asarray(error_s, dtype=float)
    outside = np.flatnonzero(np.abs(error_s) > within_s)
    if outside.size == 0:
        return float(time_s[0])
    if outside[-1] == error_s.size - 1:
        raise BenchError(f"the model does not settle within {within_s * 1e12:.1f} ps "
                         f"in {time_s[-1] * 1e6:.2f} us")
    return float(time_s[outside[-1] + 1])


def core_deck(sim, band, code, ratio, rises, stop, start_v, sspd_at=SSPD_AT):
    """The whole core with the helper off, the detector enabled at SSPD_AT."""
    vdd = sim.vdd
    lines = [f".include {CORE}", *blocks.supplies(vdd), "",
             *blocks.reference(rises, stop, vdd), "",
             "* control pins, helper off",
             f"vbias_en bias_en 0 {vdd}",
             blocks.step_pwl("ring_en", RING_ENABLE, vdd),
             blocks.step_pwl("sspd_en", sspd_at, vdd),
             "vdiv_en div_en 0 0", "vfll_en fll_en 0 0", "vnudge nudge 0 0",
             "vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0",
             f"vratio12 ratio12 0 {vdd if ratio == 12 else 0}",
             *blocks.bits("band", band, vdd), *blocks.bits("gain", code, vdd),
             "vpreset preset 0 0", "vc1_hold c1_hold 0 0", "vpfd_clear pfd_clear 0 0",
             f"x1 {CORE_PORTS} pll_core", "", *core_loads(), "",
             f".ic v(vctrl)={start_v:.6f}"]
    return "\n".join(lines)


def core_loads():
    """Loads on the core's outputs: clock receivers and the logic's input gates."""
    return ["* output loads", *blocks.OUTPUT_LOADS,
            "xseenload seen vss vss vdd vdd seen_load sky130_fd_sc_hd__buf_1",
            "xquadload quad vss vss vdd vdd quad_load sky130_fd_sc_hd__buf_1",
            "xinwinload inwin vss vss vdd vdd inwin_load sky130_fd_sc_hd__buf_1"]


# Model inputs

def inwin_samples(static, whole):
    """Lags and inwin flags of the static sweep's close samples and the whole-period sweep.

    The whole-period sweep alone samples every 70 to 100 ps, about the window's
    width, so the static sweep's samples near the lock point are added.
    """
    near = static["sweep"]
    if "inwin" not in near or "inwin" not in whole:
        raise BenchError("the detector sweeps have no lock detector flags")
    return (np.concatenate((near["lags"][1:], whole["lag_s"])),
            np.concatenate((near["inwin"][1:], whole["inwin"])))


def inwin_bounds(static, whole, period):
    """The lock detector's window about the static lock point."""
    lags, flags = inwin_samples(static, whole)
    try:
        return blocks.detector.window_bounds(lags, flags, period, static["static_s"])
    except blocks.detector.DetectorError as error:
        raise BenchError(f"inwin: {error}; the lock detector's window misses the lock point")


def inwin_margin(static, whole, period):
    """Distance from the static lock point to the nearest edge of the lock detector's window.

    Negative when the window misses the lock point.
    """
    lags, flags = inwin_samples(static, whole)
    try:
        return blocks.detector.window_margin(lags, flags, period, static["static_s"])
    except blocks.detector.DetectorError as error:
        raise BenchError(f"inwin margin: {error}") from None


def model_inputs(sim, ratio, lock, static, whole, code, filter_values, corner):
    """The model's parameter dict from this run's measurements."""
    period = 1 / (ratio * F_REF)
    detector = {
        "lag_ps": list(whole["lag_s"] * 1e12), "charge_fc": list(whole["charge_c"] * 1e15),
        "charge_gain_fc_per_ps": static["gain_c_per_s"] * 1e3,
        "static_ps": static["static_s"] * 1e12, "gain_code": code,
        "pulse_delay_s": whole["pulse_delay_s"], "pulse_width_s": whole["pulse_width_s"],
        "first_pulse_fc": whole["first_pulse_c"] * 1e15}
    if "quad" in whole:
        detector["quad_lag_ps"] = detector["lag_ps"]
        detector["quad"] = [int(flag) for flag in whole["quad"]]
        try:
            low, high = inwin_bounds(static, whole, period)
            detector["inwin_low_ps"] = (low - static["static_s"]) * 1e12
            detector["inwin_high_ps"] = (high - static["static_s"]) * 1e12
        except BenchError as error:
            log(str(error))
            lags, flags = inwin_samples(static, whole)
            lags, unique = np.unique(measure.wrap(lags, period), return_index=True)
            detector["inwin_missing"] = str(error)
            detector["inwin_lag_ps"] = list(lags * 1e12)
            detector["inwin"] = [int(flag) for flag in flags[unique]]
    ring = {"band": lock["band"], "vctrl_lock_v": lock["vctrl"], "f_lock_hz": lock["frequency"],
            "kvco_hz_per_v": lock["kvco"], "start_delay_s": lock["start_delay"],
            "start_spread_s": lock["start_spread"]}
    return {"corner": corner, "ratio": ratio, "f_ref_hz": F_REF, "vdd": sim.vdd,
            "source": f"measured by benches/loop.py at {corner}",
            "ring": ring, "detector": detector, "filter": dict(filter_values)}


# Behavioural ring of the settling run

HARMONICS = 7
BEHAVIOURAL_TAPS = ("ph0", "ph180", "ph90", "ph270")
SETTLING_SSPD_AT = 21e-9
CHECK_PERIODS = 10
FLAG_PERIODS = 14
FLAG_READ = 8
FLAG_SPREAD_S = 20e-12
CHECK_LAG_S = 100e-12
CHECK_SSPD_AT = 61e-9
CHECK_SKIP = 2


def tap_phase(time, crossings):
    """Ring phase in radians at each time, zero at each rising crossing of ph0 - ph180."""
    index = np.searchsorted(crossings, time, side="right") - 1
    inside = (index >= 0) & (index < crossings.size - 1)
    index = np.clip(index, 0, crossings.size - 2)
    share = (time - crossings[index]) / (crossings[index + 1] - crossings[index])
    return 2 * np.pi * (index + share), inside


def fourier_fit(theta, values, harmonics=HARMONICS):
    """Mean and cosine and sine coefficients of a periodic waveform against its phase."""
    columns = [np.ones_like(theta)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return solution


def fourier_expression(coefficients, angle):
    """A B-source expression of the fitted waveform at the given angle expression."""
    terms = [f"{coefficients[0]:.6g}"]
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        a, b = coefficients[2 * k - 1], coefficients[2 * k]
        terms.append(f"{a:+.6g}*cos({k}*({angle})) {b:+.6g}*sin({k}*({angle}))")
    return " ".join(terms)


def tap_shapes(sim, lock, settle=50e-9, cycles=12):
    """Fourier fits of the four taps that the detector and lock detector use, at lock.

    Twelve cycles at the benches' 50 steps a cycle give 600 samples for the
    fifteen coefficients of each tap.
    """
    period = 1 / lock["frequency"]
    stop = blocks.RING_ENABLE + settle + cycles * period
    body = "\n".join(blocks.ring_deck(sim, lock["band"], lock["vctrl"]))
    control = [blocks.tran(blocks.step_for(lock["frequency"]), stop),
               "wrdata taps.txt " + " ".join(f"v({tap})" for tap in BEHAVIOURAL_TAPS)]
    folder = sim.run("taps", body, control)
    data = sim.wave(folder, "taps.txt", BEHAVIOURAL_TAPS)
    keep = data["time"] >= blocks.RING_ENABLE + settle
    time = data["time"][keep]
    crossings = measure.crossings(time, data["ph0"][keep] - data["ph180"][keep], 0.0,
                                  "rising", name="ph0 - ph180")
    if crossings.size < 4:
        raise BenchError("taps: fewer than four ring periods to fit")
    theta, inside = tap_phase(time, crossings)
    shapes = {}
    for tap in BEHAVIOURAL_TAPS:
        coefficients = fourier_fit(theta[inside], data[tap][keep][inside])
        fitted = np.column_stack([np.ones(inside.sum())] + [
            f(k * theta[inside]) for k in range(1, HARMONICS + 1) for f in (np.cos, np.sin)])
        error = np.max(np.abs(fitted @ coefficients - data[tap][keep][inside]))
        log(f"taps: {tap} fitted with {HARMONICS} harmonics, worst error {error * 1e3:.1f} mV")
        shapes[tap] = coefficients
    return shapes


def tuning_expression(lock, span=0.15):
    """Ring frequency against vctrl: the parabola through the search's points, clipped."""
    volts, hertz = np.array(lock["tune_v"]), np.array(lock["tune_hz"])
    curve = np.polyfit(volts - lock["vctrl"], hertz, 2)
    dv = f"min(max(v(vctrl)-{lock['vctrl']:.6f},{-span}),{span})"
    return f"{curve[2]:.9g} + {curve[1]:.9g}*({dv}) + {curve[0]:.9g}*({dv})*({dv})", curve


def settling_deck(sim, lock, code, ratio, rises, stop, start_v, start_phase, shapes):
    """Behavioural ring with the transistor bias, detector, lock detector, filter and pump."""
    vdd = sim.vdd
    target = ratio * F_REF
    frequency, _ = tuning_expression(lock)
    angle = f"2*pi*({target:.9g}*time + v(ringphase))"
    lines = [*blocks.supplies(vdd), "", *blocks.reference(rises, stop, vdd), "",
             "* behavioural ring fitted to the ring and bias at this corner",
             f"bringphase 0 ringphase I = {frequency} - {target:.9g}",
             "cringphase ringphase 0 1",
             f".ic v(ringphase)={start_phase:.9f}"]
    lines += [f"b{tap} {tap} 0 V = {fourier_expression(shapes[tap], angle)}"
              for tap in BEHAVIOURAL_TAPS]
    lines.append("bringdiff ringdiff 0 V = v(ph0) - v(ph180)")
    lines += ["", "* transistor detector, filter and disabled helper pump",
              f"vbias_en bias_en 0 {vdd}",
              sim.instance("bias", "bias", en="bias_en", vbn="vbn", vbp="vbp"),
              blocks.step_pwl("sspd_en", SETTLING_SSPD_AT, vdd),
              *blocks.bits("gain", code, vdd),
              sim.instance("pulser", "pulser", en="sspd_en"),
              sim.instance("sampler", "sampler", en="sspd_en", inp="ph0", inn="ph180"),
              sim.instance("gmpump", "gmpump", en="sspd_en"),
              sim.instance("lockdet", "lockdet", en="sspd_en", inp="ph90", inn="ph270",
                           latch="pulse"),
              "xquadload quad vss vss vdd vdd quad_load sky130_fd_sc_hd__buf_1",
              "xinwinload inwin vss vss vdd vdd inwin_load sky130_fd_sc_hd__buf_1",
              "xrefoload refo vss vss vdd vdd refo_load sky130_fd_sc_hd__buf_1",
              "vc1_hold c1_hold 0 0", "vpreset preset 0 0",
              sim.instance("filter", "filter", hold="c1_hold"),
              "vfll_en fll_en 0 0", "vup up 0 0", "vdn dn 0 0", "vnudge nudge 0 0",
              "vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0",
              sim.instance("fllpump", "fllpump", en="fll_en"),
              f".ic v(vctrl)={start_v:.6f}"]
    return "\n".join(lines)


def single_crossings(edges, period):
    """Crossings with the second of any pair closer than a quarter period dropped.

    The sampler's kick can bend ph0 - ph180 back through zero right at a
    crossing, which would count one ring period twice.
    """
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] >= period / 4:
            kept.append(edge)
    return np.array(kept)


def ring_lags(data, vdd, ratio, after, ring_names=("ph0", "ph180")):
    """Reference pin edges after a time and the ring's lag at each, in seconds."""
    pins = measure.crossings(data["time"], data["ref"], vdd / 2, "rising", name="ref")
    ring = measure.crossings(data["time"], data[ring_names[0]] - data[ring_names[1]], 0.0,
                             "rising", name="ph0 - ph180")
    ring = single_crossings(ring, 1 / (ratio * F_REF))
    pins = pins[pins > after]
    times, lags_ps = measure.phase_errors(pins, ring)
    return times, lags_ps * 1e-12, ring


# Model against the runs

def first_pulse_charge(time_s, vctrl_v, first_sample_s, second_sample_s, inputs, guard_s=0.5e-9):
    """Charge of the first pump pulse of a run, from vctrl just before the first two samples.

    The filter is linear, so the charge is the one whose pulse, a pulse delay
    after the first sample and one pulse width long, moves the model filter's
    node from its value before the first sample to its value before the second.
    """
    time_s, vctrl_v = np.asarray(time_s, dtype=float), np.asarray(vctrl_v, dtype=float)
    if time_s.size < 2 or time_s.shape != vctrl_v.shape or not np.all(np.isfinite(vctrl_v)):
        raise BenchError("first pulse: vctrl waveform missing, short or not finite")
    before, after = first_sample_s - guard_s, second_sample_s - guard_s
    if not time_s[0] <= before < after <= time_s[-1]:
        raise BenchError("first pulse: the two samples do not lie inside the waveform")
    delay = inputs["detector"]["pulse_delay_s"]
    width = inputs["detector"]["pulse_width_s"]
    rest = after - first_sample_s - delay - width
    if rest <= 0:
        raise BenchError("first pulse: the pulse does not end before the second sample")
    network = sampled_model.Filter.from_params(inputs)
    start = float(np.interp(before, time_s, vctrl_v))
    end = float(np.interp(after, time_s, vctrl_v))

    # node voltage per coulomb of a pulse that starts settled
    v2, v1 = network.advance(0.0, 0.0, 0.0, guard_s + delay)
    v2, v1 = network.advance(v2, v1, 1.0 / width, width)
    v2, _ = network.advance(v2, v1, 0.0, rest)
    return (end - start) / float(v2)


def model_check(inputs, code, lags_s, read_after_s=T_REF / 2):
    """The model filter's mid-period charge over C1 + C2 when the model detector sees the check's lags.

    The first lag takes the detector bench's first pulse. Driving the model with
    the measured lags compares the detector and filter alone, whatever the ring
    in the core runs at.
    """
    loop = sampled_model.SamplingLoop(inputs, gain_code=code)
    delay, width = loop.pulse_delay, loop.pulse_width
    if read_after_s <= delay + width or read_after_s >= loop.t_ref:
        raise BenchError("model check: the read point is not between the pulse and the next sample")
    lags_s = np.asarray(lags_s, dtype=float)
    if lags_s.size < 2 or not np.all(np.isfinite(lags_s)):
        raise BenchError("model check: fewer than two lags, or a lag that is not finite")
    v2 = v1 = float(inputs["ring"]["vctrl_lock_v"])
    middles = []
    for k, lag in enumerate(lags_s):
        charge = loop.first_pulse if k == 0 else float(loop.scale * loop.detector.charge(lag))
        v2, v1 = loop.filter.advance(v2, v1, 0.0, delay)
        v2, v1 = loop.filter.advance(v2, v1, charge / width, width)
        middle2, middle1 = loop.filter.advance(v2, v1, 0.0, read_after_s - delay - width)
        middles.append(float((loop.filter.c1 * middle1 + loop.filter.c2 * middle2)
                             / loop.filter.total))
        v2, v1 = loop.filter.advance(v2, v1, 0.0, loop.t_ref - delay - width)
    return np.array(middles)


def correction_slope(error_s, step_v, judged):
    """Least-squares slope of the filter charge step against the lag over the judged periods, in V/s.

    The intercept takes the core's own zero-charge lag, which may lie some
    picoseconds from the detector bench's static zero, so the slope's sign
    is the correction's sign even where the lags close on the lock point.
    """
    error_s, step_v = np.asarray(error_s, dtype=float), np.asarray(step_v, dtype=float)
    error_s, step_v = error_s[judged], step_v[judged]
    if error_s.size < 3 or error_s.shape != step_v.shape:
        raise BenchError(f"correction slope: {error_s.size} lags against {step_v.size} steps")
    if not (np.all(np.isfinite(error_s)) and np.all(np.isfinite(step_v))):
        raise BenchError("correction slope: a lag or a step is not finite")
    spread = error_s - np.mean(error_s)
    if np.ptp(error_s) < 1e-12:
        raise BenchError(f"correction slope: the lags span only {np.ptp(error_s) * 1e12:.2f} ps")
    return float(np.sum(spread * (step_v - np.mean(step_v))) / np.sum(spread ** 2))


def check_agreement(check, inputs, code):
    """The transistor check's correction against the model's for the same lags, in percent."""
    lags = np.concatenate(([check["first_error_s"]], check["error_s"]))
    middles = model_check(inputs, code, lags)
    predicted = correction_slope(check["error_s"], np.diff(middles), check["judged"])
    measured = correction_slope(check["error_s"], check["step_v"], check["judged"])
    log(f"check against the model: {measured * 1e-9:.4g} mV/ps measured, "
        f"{predicted * 1e-9:.4g} mV/ps from the model at the same lags")
    return {"measured_v_per_s": measured, "predicted_v_per_s": predicted,
            "agreement_pct": abs(measured - predicted) / abs(predicted) * 100}


# Loop bench: settling run and transistor check

def loop_bench(sim, ratio, corner, folder):
    target = ratio * F_REF
    period = 1 / target

    # lock point on the ring and bias, and the detector alone
    lock = blocks.lock_point(sim, ratio)
    code = table_code(lock["band"], ratio)
    log(f"band {lock['band']}, vctrl {lock['vctrl']:.4f} V, Kvco {lock['kvco'] * 1e-6:.1f} MHz/V, "
        f"gain code {code}")
    static = blocks.static_error(sim, lock, ratio, code)
    shapes = tap_shapes(sim, lock)

    # compare with the model only where the characteristic passes its check; lock needs no model
    whole = blocks.characteristic(sim, lock, ratio, static, code, checked=False)
    trusted = whole["check_failed"] is None
    if not trusted:
        log(f"{whole['check_failed']}; the curve still picks the settling run's start, but "
            f"neither run is compared with the model")
    values = blocks.filter_values(sim, lock["vctrl"])
    values["droop_v_per_s"] = 0.0
    inputs = model_inputs(sim, ratio, lock, static, whole, code, values, corner)
    (Path(folder) / "params.json").write_text(json.dumps(inputs, indent=1))

    # start off frequency and off phase, the signs whose model response settles first
    _, curve = tuning_expression(lock)
    starts = []
    for frequency_sign in (1, -1):
        start_v = lock["vctrl"] + frequency_sign * START_OFFSET_HZ / lock["kvco"]
        offset_hz = float(np.polyval(curve, start_v - lock["vctrl"])) - target
        if abs(offset_hz) < LEAST_OFFSET_HZ:
            raise BenchError(f"start vctrl {start_v:.4f} V gives only "
                             f"{offset_hz * 1e-6:+.3f} MHz of offset")
        for lag_sign in (1, -1):
            model = design.step_response(inputs, lag_sign * START_LAG_S, offset_hz,
                                         periods=int(LONGEST_RUN_S / T_REF), gain_code=code)
            try:
                settle = settle_time(model["time_s"], model["phase_error_s"])
            except BenchError:
                settle = math.inf
            tail = float(abs(model["phase_error_s"][-1]))
            starts.append((settle, tail, lag_sign, start_v, offset_hz, model))
            log(f"start {lag_sign * START_LAG_S * 1e12:+.0f} ps, {offset_hz * 1e-6:+.3f} MHz: "
                f"model settles within {SETTLED_WITHIN_S * 1e12:.0f} ps at {settle * 1e9:.0f} ns")
    settle, _, lag_sign, start_v, offset_hz, model = min(starts, key=lambda item: item[:2])
    if not math.isfinite(settle):
        log("the model settles within the longest run from none of the four starts; "
            "the start that ends nearest the lock point is run")
    ref_delay = static["sweep"]["ref_delay"]
    first_sample = SETTLING_SSPD_AT - 1e-9 + T_REF
    start_lag = static["static_s"] + lag_sign * START_LAG_S

    # settling run: behavioural ring, transistor detector and filter
    stop = SETTLING_SSPD_AT + LONGEST_RUN_S
    first_rise = first_sample - ref_delay - T_REF * math.floor((first_sample - 2e-9) / T_REF)
    rises = first_rise + T_REF * np.arange(int((stop - first_rise) / T_REF) + 2)
    crossing_at = first_sample + start_lag
    body = settling_deck(sim, lock, code, ratio, rises, stop, start_v,
                         (-(target + offset_hz) * crossing_at) % 1.0, shapes)
    probes = ("ref", "ph0", "ph180", "vctrl", "quad", "inwin")
    control = [*settling_control(blocks.step_for(target * 1.05), stop, period, sim.vdd / 2,
                                 SETTLING_SSPD_AT + FIRST_CHECK_S),
               "wrdata settling.txt " + " ".join(f"v({p})" for p in probes)]
    run = sim.run("settling", body, control)
    data = sim.wave(run, "settling.txt", probes)
    length = float(data["time"][-1]) - SETTLING_SSPD_AT
    log(f"settling run {length * 1e6:.2f} us")
    settling = measure.measure_lock(data["time"], data["ref"], data["ph0"], data["ph180"],
                                    ratio=ratio, ref_hz=F_REF, threshold=sim.vdd / 2,
                                    direction="rising", window=LOCK_WINDOW_S,
                                    static_limit_ps=STATIC_LIMIT_PS)
    times, lags, _ = ring_lags(data, sim.vdd, ratio, SETTLING_SSPD_AT)
    error_s = measure.wrap(lags - static["static_s"], period)
    if abs(error_s[0]) < LEAST_LAG_S:
        raise BenchError(f"the first sample found the ring {error_s[0] * 1e12:+.0f} ps from the "
                         f"lock point, less than {LEAST_LAG_S * 1e12:.0f} ps")

    # rerun the model from the settling run's own first sample and first pulse
    compared = {}
    if trusted:
        charge = first_pulse_charge(data["time"], data["vctrl"], times[0], times[1], inputs)
        log(f"settling run: first sample {error_s[0] * 1e12:+.1f} ps from the lock point, first "
            f"pulse {charge * 1e15:+.2f} fC (detector bench {whole['first_pulse_c'] * 1e15:+.2f} fC)")
        same_start = json.loads(json.dumps(inputs))
        same_start["detector"]["first_pulse_fc"] = charge * 1e15
        model = design.step_response(same_start, float(error_s[0]), offset_hz,
                                     periods=error_s.size, gain_code=code)
        count = min(error_s.size, model["phase_error_s"].size)
        model_s = np.asarray(model["phase_error_s"][:count])
        difference = measure.wrap(model_s - error_s[:count], period)
        compared.update(agreement_pct=float(np.max(np.abs(difference)) / abs(error_s[0]) * 100),
                        first_pulse_fc=charge * 1e15, model_settle_ns=settle * 1e9)
        plot(Path(folder) / "lock.png", times[:count] - times[0], error_s[:count], model_s,
             ratio, corner)

    # transistor check: ten periods of the whole core started near lock
    check = transistor_check(sim, lock, code, ratio, static, values)
    if trusted:
        against = check_agreement(check, inputs, code)
        compared.update(model_correction_mv_per_ps=against["predicted_v_per_s"] * 1e-9,
                        check_agreement_pct=against["agreement_pct"])

    locked = int(settling["locked"] == 1 and check["count_ok"] and check["correction_ok"])
    try:
        compared["lock_window_margin_ps"] = inwin_margin(static, whole, period) * 1e12
    except BenchError as error:
        log(str(error))
    return {**compared,
        "lock_flags_ok": int(check["flags"]["ok"]),
        "lock_flags_quad_low": check["flags"]["quad_low"],
        "lock_flags_inwin_low": check["flags"]["inwin_low"],
        "lock_flags_spread_ps": check["flags"]["spread_s"] * 1e12,
        "lock_flags_lag_ps": check["flags"]["lag_s"] * 1e12,
        "locked": locked,
        "settling_locked": settling["locked"],
        "settle_ns": settling["settle_ns"] - SETTLING_SSPD_AT * 1e9,
        "final_error_ps": settling["final_error_ps"],
        "freq_error_ppm": settling["freq_error_ppm"],
        "window_spread_ps": settling["window_spread_ps"],
        "start_offset_mhz": offset_hz * 1e-6,
        "start_error_ps": float(error_s[0] * 1e12),
        "transistor_count_ok": int(check["count_ok"]),
        "transistor_correction_ok": int(check["correction_ok"]),
        "transistor_correction_mv_per_ps": check["slope_v_per_s"] * 1e-9,
        "check_drift_ppm": check["drift_ppm"],
        "check_walk_ppm": check["walk_ppm"],
        "band": lock["band"], "gain_code": code,
        "vctrl_lock_v": lock["vctrl"],
        "static_ps": static["static_s"] * 1e12,
        "charge_gain_fc_per_ps": static["gain_c_per_s"] * 1e3,
        "settling_run_us": length * 1e6,
    }


def lag_drift_ppm(lags_s, ring_period_s, t_ref=T_REF):
    """Mean walk of the lag per reference period, over the reference period, in ppm.

    Each step is wrapped to half a ring period either side, so a lag that
    passes on to the next ring edge still walks on. Positive when the lag
    grows, that is when the ring runs slow.
    """
    try:
        lags = np.asarray(lags_s, dtype=float)
        period = float(ring_period_s)
    except (TypeError, ValueError):
        raise BenchError("lag drift: the lags or the ring period are not numbers") from None
    if lags.ndim != 1 or lags.size < 2 or not np.all(np.isfinite(lags)):
        raise BenchError(f"lag drift: {lags.size} lags, two or more finite ones needed")
    if not (math.isfinite(period) and period > 0 and math.isfinite(t_ref) and t_ref > 0):
        raise BenchError(f"lag drift: ring period {period} s or reference period {t_ref} s "
                         f"is not positive")
    steps = measure.wrap(np.diff(lags), period)
    return float(np.mean(steps) / t_ref * 1e6)


def ring_offset_ppm(lags_s, vctrl_mean_v, vctrl_lock_v, kvco_hz_per_v, frequency_hz,
                    t_ref=T_REF):
    """The ring's own drift at the lock vctrl, in ppm: the lag's walk less the walk that vctrl made.

    Each period's walk is corrected by Kvco times that period's mean vctrl
    from the lock vctrl, so the loop's own pull-in does not count. Positive
    when the ring at the lock vctrl runs slow, as lag_drift_ppm.
    """
    lags = np.asarray(lags_s, dtype=float)
    vctrl = np.asarray(vctrl_mean_v, dtype=float)
    if vctrl.shape != (lags.size - 1,) or not np.all(np.isfinite(vctrl)):
        raise BenchError(f"ring offset: {vctrl.size} period means of vctrl for {lags.size} lags")
    if not (kvco_hz_per_v > 0 and frequency_hz > 0):
        raise BenchError("ring offset: Kvco and frequency must be positive")
    pulled = kvco_hz_per_v * (vctrl - vctrl_lock_v) / frequency_hz
    return lag_drift_ppm(lags, 1 / frequency_hz, t_ref) + float(np.mean(pulled) * 1e6)


def transistor_check(sim, lock, code, ratio, static, values):
    """The whole core from the lock vctrl, the ring a little late: ten periods, then the lock flags.

    Over the first ten periods every period must hold exactly ratio ring
    cycles between the ring edges nearest its reference edges, and after the
    pump's start the filter's charge step must rise with the lag (a late ring
    adds charge), as the least-squares slope of step against lag. The charge
    is read as C1 v(C1) + C2 v(C2), with C1 and C2 from values (the filter at
    the corner), since vctrl alone still carries each pulse's share on C2 half
    a period later. The run goes on for FLAG_PERIODS more, and over its last
    FLAG_READ periods, once the lag has settled within FLAG_SPREAD_S, quad and
    inwin must read high as the logic samples them.
    """
    target = ratio * F_REF
    start = blocks.ring_points(sim, "check_start", [(lock["band"], lock["vctrl"])],
                               stop=CHECK_SSPD_AT + 2 * T_REF, settle=30e-9,
                               top=target * blocks.CORE_STEP_TOP)[0]
    sample_at = CHECK_SSPD_AT - 1e-9 + T_REF
    check_end = CHECK_SSPD_AT + (CHECK_PERIODS + 1) * T_REF + 1e-9
    stop = check_end + FLAG_PERIODS * T_REF
    rises = reference_rises(start["edges"], sample_at, static["static_s"] + CHECK_LAG_S,
                            static["sweep"]["ref_delay"], stop)
    body = core_deck(sim, lock["band"], code, ratio, rises, stop, lock["vctrl"],
                     sspd_at=CHECK_SSPD_AT)
    probes = ("ref", "x1.ph0", "x1.ph180", "vctrl", "x1.xfilter.vf", "x1.xfilter.vc1",
              "quad", "inwin")
    control = [blocks.tran(blocks.step_for(target * blocks.CORE_STEP_TOP), stop),
               "wrdata check.txt " + " ".join(f"v({p})" for p in probes)]
    run = sim.run("check", body, control)
    data = sim.wave(run, "check.txt", probes)
    times, lags, ring = ring_lags(data, sim.vdd, ratio, CHECK_SSPD_AT, ("x1.ph0", "x1.ph180"))
    flags = settled_flags(data, times, lags, sim.vdd, ratio)
    times, lags = times[times < check_end - T_REF], lags[times < check_end - T_REF]

    # ring cycles between the ring edges nearest successive reference edges
    nearest = np.searchsorted(ring, times + lags - 1e-15)
    counts = [int(number) for number in np.diff(nearest)]

    # sign of the correction over the periods after the pump's start and before the end
    settled = times + T_REF / 2
    charge = (values["c1_f"] * data["x1.xfilter.vc1"] + values["c2_f"] * data["x1.xfilter.vf"])
    vctrl = np.interp(settled, data["time"], charge / (values["c1_f"] + values["c2_f"]))
    steps = np.diff(vctrl)
    error = measure.wrap(lags[1:] - static["static_s"], 1 / target)
    middle = slice(CHECK_SKIP, min(error.size, steps.size))
    if middle.stop - middle.start < 4:
        raise BenchError(f"check: only {middle.stop - middle.start} periods to judge the correction")
    mean_error = float(np.mean(error[middle]))
    mean_step = float(np.mean(steps[middle]))
    slope = correction_slope(error, steps, middle)
    result = {"counts": counts, "count_ok": len(counts) >= CHECK_PERIODS - 1 and
              all(number == ratio for number in counts), "flags": flags,
              "correction_ok": slope > 0, "slope_v_per_s": slope,
              "mean_error_s": mean_error, "mean_step_v": mean_step,
              "first_error_s": float(measure.wrap(lags[0] - static["static_s"], 1 / target)),
              "error_s": error, "step_v": steps, "judged": middle}
    result["walk_ppm"] = lag_drift_ppm(lags, 1 / target)

    # ring's own drift, the walk that vctrl made taken out
    means = [float(np.mean(np.interp(np.linspace(start, end, 201), data["time"], data["vctrl"])))
             for start, end in zip(times[:-1], times[1:])]
    result["drift_ppm"] = ring_offset_ppm(lags[CHECK_SKIP:], means[CHECK_SKIP:], lock["vctrl"],
                                          lock["kvco"], target)
    log(f"check: ring cycles a period {counts}, lag from the lock point "
        + " ".join(f"{e * 1e12:+.0f}" for e in error) + " ps, filter charge steps over C1 + C2 "
        + " ".join(f"{v * 1e3:+.2f}" for v in steps) + f" mV; over periods {middle.start} to "
        f"{middle.stop - 1} the mean lag is {mean_error * 1e12:+.1f} ps and the mean step "
        f"{mean_step * 1e3:+.3f} mV; the lag walks {result['walk_ppm']:+.0f} ppm a period, "
        f"{result['drift_ppm']:+.0f} ppm with the walk of vctrl taken out")
    return result


def settled_flags(data, times, lags, vdd, ratio):
    """quad and inwin over the check's last FLAG_READ periods, and whether the lag settled there.

    times and lags are the check's reference edges and the ring's lag at each (ring_lags).
    """
    period = 1 / (ratio * F_REF)
    # the last reference edge's flags are read after the run ends, so one edge more is taken
    window = (FLAG_READ + 1) * T_REF - 0.5e-9
    last = lags[times >= data["time"][-1] - window - T_REF]
    if last.size < FLAG_READ:
        raise BenchError(f"check: {last.size} ring lags in the last {FLAG_READ} periods")
    spread = float(np.ptp(measure.wrap(last - last[-1], period)))
    read = measure.lock_flags(data["time"], data["ref"], data["quad"], data["inwin"],
                              threshold=vdd / 2, window=window, ref_hz=F_REF)
    ok = spread <= FLAG_SPREAD_S and read["quad_low"] == 0 and read["inwin_low"] == 0
    log(f"check: over the last {read['periods']} periods the lag spans {spread * 1e12:.1f} ps "
        f"around {last[-1] * 1e12:+.1f} ps; quad low in {read['quad_low']}, inwin low in "
        f"{read['inwin_low']}")
    if spread > FLAG_SPREAD_S:
        log(f"check: the lag has not settled within {FLAG_SPREAD_S * 1e12:.0f} ps, so the "
            f"lock flags are not judged as settled")
    return {**read, "spread_s": spread, "lag_s": float(last[-1]), "ok": ok}


def plot(path, time_s, settling_s, model_s, ratio, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time_s * 1e9, settling_s * 1e12, ".", markersize=3, label="settling run")
    axes.plot(time_s * 1e9, model_s * 1e12, "-", linewidth=1, label="model")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time from the first sample (ns)")
    axes.set_ylabel("lag from the lock point (ps)")
    axes.set_title(f"Settling run at {ratio * 50} MHz from {START_OFFSET_HZ * 1e-6:.1f} MHz off, "
                   f"{corner}, against the model", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Model bench

def noise_corners(path=NOISE_CORNERS_FROM):
    """Corners at which the locked jitter row is judged."""
    import tomllib
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    found = [row.get("corners", []) for row in rows if row.get("name") == "jitter"]
    if not found:
        raise BenchError(f"no jitter row in {path}")
    return set(found[0])


def lock_region(sim, lock, ratio):
    """The lock band's [vctrl, frequency] over the lock region, in one run.

    Each point starts the ring near its balance point, as the lock search does,
    and the light deck serves, since only the slope over the region is used.

    The points from the lock vctrl outwards are kept while the frequency rises
    (the ring runs at each), so a flat or stopped end shortens the region,
    which the printed region_low_v and region_high_v then show.
    """
    target = ratio * F_REF
    volts = design.region_voltages(lock["vctrl"])

    # the band's slope falls above the lock point, so 1.2 times its Kvco bounds the top
    top = target + 1.2 * design.REGION_SPAN_V * lock["kvco"]
    points = blocks.ring_points(sim, "region", [(lock["band"], v) for v in volts], stop=35e-9,
                                settle=20e-9, top=top, enable_at=None, loaded=False,
                                stopped_ok=True)
    rows = [[float(p["vctrl"]), float(p["frequency"])] for p in points]
    log(f"lock region, band {lock['band']}: " + ", ".join(
        f"{f * 1e-6:.1f} MHz at {v:.3f} V" for v, f in rows))

    # keep the rising run around the lock vctrl
    middle = int(np.argmin([abs(v - lock["vctrl"]) for v, _ in rows]))
    low, high = middle, middle
    while low > 0 and 0 < rows[low - 1][1] < rows[low][1]:
        low -= 1
    while high < len(rows) - 1 and rows[high + 1][1] > rows[high][1]:
        high += 1
    if (low, high) != (0, len(rows) - 1):
        log(f"lock region: the frequency stops rising outside {rows[low][0]:.3f} to "
            f"{rows[high][0]:.3f} V, so the region is cut there")
    return rows[low:high + 1]


def model_bench(sim, ratio, corner, folder, with_noise, design_inputs=False):
    """The model's rows at one corner and ratio, from this run's block simulations.

    The rows (bandwidth, margin, relock, and jitter where it is judged) need
    the lock point, the lock band's tuning over the lock region, the
    detector, the filter and the nudge only. bandwidth_mhz is printed twice,
    the region's highest here and its lowest with the other figures, so
    that both are judged. With
    design_inputs, as the gain table's generator asks, the run also measures
    every band's tuning, the PFD's dead zone and the divider's delay for the
    FLL's settling and the table.
    """
    lock = blocks.lock_point(sim, ratio)
    code = table_code(lock["band"], ratio)
    try:
        fcodes = table.fcodes_for(ratio, GAIN_TABLE)
    except model_params.ModelInputError as error:
        raise BenchError(str(error)) from None
    region = lock_region(sim, lock, ratio)
    static = blocks.static_error(sim, lock, ratio, code)
    whole = blocks.characteristic(sim, lock, ratio, static, code)
    values = blocks.filter_inputs(sim, lock)
    inputs = model_inputs(sim, ratio, lock, static, whole, code, values, corner)
    inputs["detector"]["code_charges"] = list(blocks.gm_code_charges(sim, lock["vctrl"]))
    inputs["ring"]["lock_region"] = region
    if design_inputs:
        inputs["ring"]["tuning"] = blocks.tuning_curves(sim)
        inputs["fll"] = blocks.fll_inputs(sim, lock, ratio, PFD_DECK, fcodes[lock["band"]])
    else:
        inputs["ring"]["tuning"] = {str(lock["band"]): [
            [v, f] for v, f in zip(lock["tune_v"], lock["tune_hz"])]}
        inputs["fll"] = blocks.fll_pump_inputs(sim, lock["vctrl"], fcodes[lock["band"]])
    if with_noise:
        inputs["noise"] = noise.measure_noise(
            Path(folder) / "noise", sim.header, sim.netlist, sim.vdd, lock["band"],
            lock["vctrl"], lock["frequency"], gain_code=code,
            charge_gain_c_per_s=static["gain_c_per_s"], pulse_width_s=whole["pulse_width_s"])
        inputs["noise"]["reference_l_dbc_hz"] = REFERENCE_L_DBC_HZ
    (Path(folder) / "params.json").write_text(json.dumps(inputs, indent=1))
    if inputs["detector"].get("inwin_missing"):
        log("the lock detector's window misses the lock point; the model uses its samples")
    figures = design.figures(inputs, gain_code=code, jitter=with_noise, fll=design_inputs,
                             region=True, fcodes=fcodes)
    if not design_inputs:
        figures.update(design.fll_damping_figures(inputs, fcodes))
    figures.update(passives.figures(values))
    log(f"lock region {figures['region_low_v']:.3f} to {figures['region_high_v']:.3f} V at code "
        f"{code}: Kvco {figures['kvco_low_mhz_per_v']:.1f} to {figures['kvco_high_mhz_per_v']:.1f} "
        f"MHz/V (fit {figures['kvco_fit_lock_mhz_per_v']:.1f} at the lock vctrl against the lock "
        f"point's {lock['kvco'] * 1e-6:.1f}), bandwidth {figures['bandwidth_low_mhz']:.2f} MHz at "
        f"{figures['bandwidth_low_at_v']:.3f} V to {figures['bandwidth_high_mhz']:.2f} MHz at "
        f"{figures['bandwidth_high_at_v']:.3f} V, margin {figures['phase_margin_low_deg']:.1f} deg "
        f"at {figures['phase_margin_low_at_v']:.3f} V")
    if with_noise:
        log(figures["note"])
        log("jitter by source: " + ", ".join(
            f"{name} {number:.2f} ps" for name, number in figures["jitter_by_source_ps"].items()))

    # print the region's highest bandwidth under the row's name too
    measure.print_figures({"bandwidth_mhz": figures["bandwidth_high_mhz"]})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model and closed-loop benches")
    parser.add_argument("bench", choices=("model", "loop"))
    args = parser.parse_args(argv)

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
        if args.bench == "loop":
            figures = loop_bench(sim, ratio, corner, sim.folder)
        else:
            figures = model_bench(sim, ratio, corner, sim.folder,
                                  with_noise=corner in noise_corners(),
                                  design_inputs=os.environ.get(DESIGN_INPUTS) == "1")
    except (BenchError, blocks.SimulationError, measure.MeasurementError,
            model_params.ModelInputError, noise.NoiseError, ArithmeticError) as error:
        log(f"failed: {error}")
        return 1
    if args.bench == "model" and not math.isfinite(figures.get("relock_ns", 0.0)):
        span = design.RELOCK_SPAN_S * 1e9
        log(f"the model does not relock within {span:.0f} ns from every start; that span is "
            f"printed as relock_ns, a lower bound")
        figures["relock_ns"] = span
    figures["cpu_s"] = sim.cpu_s
    numbers = {name: number for name, number in figures.items()
               if isinstance(number, (int, float)) and not isinstance(number, bool)}
    for name in [name for name, number in numbers.items() if not math.isfinite(number)]:
        log(f"{name} is {numbers.pop(name)}, so it is not printed")
    measure.print_figures(numbers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
