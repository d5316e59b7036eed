"""Detector and spur measurements"""

import math
import re

import numpy as np


class DetectorError(ValueError):
    """A record that cannot give the detector or spur figure asked of it."""


def _finite(name, values, least=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DetectorError(f"{name} is not a list of numbers") from None
    if values.ndim != 1:
        raise DetectorError(f"{name} is not a flat list of numbers")
    if values.size < least:
        raise DetectorError(f"{name} has {values.size} values, {least} needed")
    if not np.all(np.isfinite(values)):
        raise DetectorError(f"{name} holds a value that is not finite")
    return values


def wrap(value, period):
    """Value folded into the range from -period/2 to period/2."""
    return (np.asarray(value, dtype=float) + period / 2) % period - period / 2


# Charge a period

def charge_per_period(time, current, boundaries):
    """Charge in C of a current between each pair of consecutive boundaries."""
    time = _finite("time", time, 2)
    current = _finite("current", current, 2)
    boundaries = _finite("period boundaries", boundaries, 2)
    if time.size != current.size:
        raise DetectorError(f"{time.size} times against {current.size} current values")
    if np.any(np.diff(time) <= 0):
        raise DetectorError("time does not increase")
    if np.any(np.diff(boundaries) <= 0):
        raise DetectorError("period boundaries do not increase")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise DetectorError("period boundaries lie outside the waveform")
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    total = np.concatenate(([0.0], np.cumsum(steps)))
    return np.diff(np.interp(boundaries, time, total))


def sample_lags(reference_edges, ring_edges, period):
    """Lag of the nearest ring edge behind each reference edge, positive when the ring is late.

    Only reference edges with a ring edge on both sides count; the others
    are returned as NaN so that the lags stay aligned with the samples.
    """
    reference_edges = _finite("reference edges", reference_edges)
    ring_edges = _finite("ring edges", ring_edges, 2)
    after = np.clip(np.searchsorted(ring_edges, reference_edges), 1, ring_edges.size - 1)
    late = ring_edges[after] - reference_edges
    early = ring_edges[after - 1] - reference_edges
    lags = np.where(np.abs(late) < np.abs(early), late, early)
    inside = (reference_edges >= ring_edges[0]) & (reference_edges <= ring_edges[-1])
    lags = np.where(inside, lags, np.nan)
    return wrap(lags, period)


# Lock point

def lock_zero(lags, charges, linear_range):
    """Lag of zero net charge where the charge rises with lag, and the slope there.

    Charge onto vctrl speeds the ring, so the loop holds the zero where the
    charge rises with lag (a late ring gets pushed earlier). A line is
    fitted to the samples within linear_range of the pair that brackets
    the zero. Returns (zero lag, slope in C/s).
    """
    lags = _finite("lags", lags, 2)
    charges = _finite("charges", charges, 2)
    if lags.size != charges.size:
        raise DetectorError(f"{lags.size} lags against {charges.size} charges")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    rising = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if rising.size == 0:
        raise DetectorError(
            "net charge never rises through zero with lag over "
            f"{lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps "
            f"(charge {charges.min() * 1e15:.3g} to {charges.max() * 1e15:.3g} fC)")
    if rising.size > 1:
        raise DetectorError(f"net charge rises through zero {rising.size} times over the sweep")
    index = rising[0]
    guess = lags[index] - charges[index] * (lags[index + 1] - lags[index]) / (
        charges[index + 1] - charges[index])
    near = np.abs(lags - guess) <= linear_range
    near[[index, index + 1]] = True
    slope, intercept = np.polyfit(lags[near], charges[near], 1)
    if slope <= 0:
        raise DetectorError("the fitted charge slope at the lock point is not positive")
    return float(-intercept / slope), float(slope)


def zero_estimate(lags, charges, period, gain=0.1e-3, apart=30e-12):
    """Rough lag of the stable zero from samples that need not bracket it.

    The sample of least charge is carried to zero along the slope to the
    nearest sample at least apart from it if that slope is positive, else
    along gain (C/s).
    """
    lags = _finite("lags", lags, 1)
    charges = _finite("charges", charges, 1)
    if lags.size != charges.size:
        raise DetectorError(f"{lags.size} lags against {charges.size} charges")
    if np.all(np.abs(charges) > 0.6 * np.max(np.abs(charges))) and lags.size > 1:
        # every sample sits on the flat top or bottom, so step half the span past the end
        side = lags.min() - np.ptp(lags) / 2 - 150e-12 if charges.min() > 0 else \
            lags.max() + np.ptp(lags) / 2 + 150e-12
        return float(wrap(side, period))
    least = int(np.argmin(np.abs(charges)))
    distance = np.abs(lags - lags[least])
    distance[distance < apart] = np.inf
    if np.isfinite(distance).any():
        other = int(np.argmin(distance))
        slope = (charges[other] - charges[least]) / (lags[other] - lags[least])
        if slope > 0:
            gain = slope
    return float(wrap(lags[least] - charges[least] / gain, period))


def rising_bracket(lags, charges, period, around):
    """Zero between the pair of neighbouring samples that brackets a rising zero nearest around.

    The samples are taken round the period; the zero is interpolated
    linearly between the pair. Returns None when no pair brackets one.
    """
    lags = wrap(_finite("lags", lags, 2), period)
    charges = _finite("charges", charges, 2)
    if lags.size != charges.size:
        raise DetectorError(f"{lags.size} lags against {charges.size} charges")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    after = np.roll(np.arange(lags.size), -1)
    pairs = np.flatnonzero((charges < 0) & (charges[after] >= 0))
    if pairs.size == 0:
        return None
    spans = np.mod(lags[after[pairs]] - lags[pairs], period)
    zeros = lags[pairs] - charges[pairs] * spans / (charges[after[pairs]] - charges[pairs])
    return float(wrap(zeros[np.argmin(np.abs(wrap(zeros - around, period)))], period))


def characteristic(lags, charges, period):
    """Samples over one ring period, sorted by lag from -period/2."""
    lags = wrap(_finite("lags", lags, 4), period)
    charges = _finite("charges", charges, 4)
    if lags.size != charges.size:
        raise DetectorError(f"{lags.size} lags against {charges.size} charges")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    gap = np.max(np.diff(np.concatenate((lags, [lags[0] + period]))))
    if gap > period / 4:
        raise DetectorError(
            f"detector samples leave a gap of {gap * 1e12:.0f} ps, more than a quarter period")
    return lags, charges


def settling_edges(edges, start, stop, least=12, taus=np.geomspace(5e-9, 500e-9, 41)):
    """Measured ring edges carried on to stop along a period that settles exponentially.

    The ring's period still shrinks for a few hundred nanoseconds after its
    enable, so a straight line through the last edges runs off by tens of
    picoseconds a reference period. The periods between edges after start
    are fitted with P + A exp(-t / tau), tau picked from taus.
    """
    edges = _finite("ring edges", edges, 2)
    if np.any(np.diff(edges) <= 0):
        raise DetectorError("ring edges do not increase")
    late = edges[edges >= start]
    if late.size < least:
        raise DetectorError(f"{late.size} ring edges after {start * 1e9:.1f} ns, {least} needed")
    periods = np.diff(late)
    middle = (late[1:] + late[:-1]) / 2 - late[0]

    # fit the settling tail, then refine tau between the best grid neighbours
    def fit(tau):
        basis = np.column_stack((np.ones_like(middle), np.exp(-middle / tau)))
        solution, *_ = np.linalg.lstsq(basis, periods, rcond=None)
        return np.sum((basis @ solution - periods) ** 2), solution[0], solution[1], tau

    best = (np.sum((periods - periods.mean()) ** 2), periods.mean(), 0.0, np.inf)
    for _ in range(3):
        trials = [fit(tau) for tau in taus]
        index = int(np.argmin([trial[0] for trial in trials]))
        if trials[index][0] < best[0]:
            best = trials[index]
        taus = np.linspace(taus[max(index - 1, 0)], taus[min(index + 1, len(taus) - 1)], 21)
    _, settled, amplitude, tau = best
    if settled <= 0:
        raise DetectorError("the fitted ring period is not positive")

    # carry the edges on
    more, time = [], edges[-1]
    while time < stop:
        time += settled + amplitude * np.exp(-(time - late[0]) / tau)
        more.append(time)
    return np.concatenate((edges, more))


def sweep_plan(period, near=150e-12, fine=15e-12, coarse=250e-12, lead=1):
    """Lag offsets from the lock point for one rising pass round the ring period.

    The pass covers the lock point within near in steps of fine and the rest
    of the period in steps that double from fine up to coarse and shrink
    again, so that each sample follows one close to it. It starts lead
    steps before half a period from the lock point, at the same offsets as
    its end, and those first samples only settle the hold capacitors.
    """
    for name, number in (("period", period), ("near", near), ("fine", fine), ("coarse", coarse)):
        if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number) \
                or number <= 0:
            raise DetectorError(f"{name} must be a positive number, not {number!r}")
    if not 0 < fine <= coarse or 2 * near >= period:
        raise DetectorError("the plan needs fine <= coarse and near below half a period")
    if int(lead) != lead or lead < 1:
        raise DetectorError(f"lead must be a whole number of at least 1, not {lead!r}")

    # steps over the far arc, doubling from each end
    arc = period - 2 * near
    ends, step = [], 2 * fine
    while step < coarse and 2 * (sum(ends) + step) < arc - coarse:
        ends.append(step)
        step *= 2
    middle = arc - 2 * sum(ends)
    count = max(1, math.ceil(middle / coarse - 1e-9))
    steps = [*ends, *([middle / count] * count), *ends[::-1]]
    far = near + np.cumsum(steps)[:-1]

    # one pass from half a period round to it again
    dense = np.arange(-near, near + fine / 2, fine)
    far = wrap(far, period)
    top = np.sort(far[far > 0])
    bottom = np.sort(far[far <= 0])
    offsets = np.concatenate((bottom, dense, top))
    return np.concatenate((top[-int(lead):] - period, offsets))


def check_characteristic(lags, charges, period, zero, gain, slope_within=0.15,
                         zero_within=10e-12, linear_range=80e-12, wiggle=0.03):
    """The characteristic's zero and slope after checking it against the static sweep.

    Net charge onto vctrl counts positive and lag is positive when the ring
    is late, so the lock zero is where the charge rises with lag (lock_zero).
    Over the period the charge must change sign exactly twice, rising at the
    lock zero and falling half a period away, and it must rise from its
    least to its greatest sample across the lock zero, no step falling by
    more than wiggle of its span. The slope fitted within linear_range of
    the zero, about the reach of the static sweep's lags, must lie within
    slope_within of gain (C/s) and the zero within zero_within of zero, the
    static sweep's figures. Returns (zero, slope).
    """
    lags = _finite("characteristic lags", lags, 4)
    charges = _finite("characteristic charges", charges, 4)
    if lags.size != charges.size:
        raise DetectorError(f"{lags.size} lags against {charges.size} charges")
    for name, number in (("period", period), ("static zero", zero), ("static gain", gain)):
        if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number):
            raise DetectorError(f"the {name} is not a finite number: {number!r}")
    if period <= 0 or gain <= 0:
        raise DetectorError("the period and the static gain must be positive")

    # order round the period from half a period before the static zero
    offsets = wrap(lags - zero, period)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    figures = ", ".join(f"{lag * 1e12:+.1f} ps {charge * 1e15:+.2f} fC"
                        for lag, charge in zip(offsets, charges))

    # sign changes round the closed curve
    sign = np.sign(charges)
    sign[sign == 0] = 1
    rising = np.flatnonzero((sign < 0) & (np.roll(sign, -1) > 0))
    falling = np.flatnonzero((sign > 0) & (np.roll(sign, -1) < 0))
    if rising.size != 1 or falling.size != 1:
        raise DetectorError(
            f"the characteristic crosses zero {rising.size} times rising and {falling.size} "
            f"times falling over the period, once each expected (lag from the static zero, "
            f"charge: {figures})")

    # rise from trough to peak across the lock zero
    least, most = int(np.argmin(charges)), int(np.argmax(charges))
    arc = np.arange(least, least + (most - least) % charges.size + 1) % charges.size
    if rising[0] not in arc[:-1]:
        raise DetectorError(f"the rising crossing lies outside the arc from the least to the "
                            f"greatest charge ({figures})")
    steps = np.diff(charges[arc])
    span = charges[most] - charges[least]
    if np.any(steps < -wiggle * span):
        at = arc[int(np.argmin(steps)) + 1]
        raise DetectorError(
            f"the characteristic falls by {-steps.min() * 1e15:.2f} fC at "
            f"{offsets[at] * 1e12:+.1f} ps from the static zero between its least and greatest "
            f"charge, more than {wiggle:.0%} of its {span * 1e15:.2f} fC span ({figures})")

    # zero and slope against the static sweep
    after = (rising[0] + 1) % charges.size
    found = offsets[rising[0]] - charges[rising[0]] * np.mod(
        offsets[after] - offsets[rising[0]], period) / (charges[after] - charges[rising[0]])
    found = float(wrap(found, period))
    if abs(found) < period / 4:
        found, slope = lock_zero(offsets, charges, linear_range)
    if abs(found) > zero_within:
        raise DetectorError(
            f"the characteristic's zero lies {found * 1e12:+.1f} ps from the static zero, more "
            f"than {zero_within * 1e12:.0f} ps")
    if abs(slope / gain - 1) > slope_within:
        raise DetectorError(
            f"the characteristic's slope at lock is {slope * 1e3:.4f} fC/ps, {slope / gain:.2f} "
            f"times the static gain of {gain * 1e3:.4f} fC/ps, outside {slope_within:.0%}")
    return float(zero + found), float(slope)


def window_bounds(lags, flags, period, around):
    """Lags either side of around where a flag set at around turns off.

    Each bound is the midpoint between the last sample with the flag set
    and the first without it. Returns (low, high).
    """
    offsets = wrap(_finite("lags", lags, 3) - around, period)
    flags = np.asarray(flags, dtype=bool)
    if flags.size != offsets.size:
        raise DetectorError(f"{offsets.size} lags against {flags.size} flags")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    centre = int(np.argmin(np.abs(offsets)))
    if not flags[centre]:
        raise DetectorError(f"the flag is off at the sample nearest {around * 1e12:.1f} ps")
    high = centre
    while high + 1 < flags.size and flags[high + 1]:
        high += 1
    low = centre
    while low > 0 and flags[low - 1]:
        low -= 1
    if low == 0 or high == flags.size - 1:
        raise DetectorError("the flag holds to the end of the samples, so its window has no bound")
    return (float(around + (offsets[low] + offsets[low - 1]) / 2),
            float(around + (offsets[high] + offsets[high + 1]) / 2))


def window_margin(lags, flags, period, around):
    """Signed distance from around to the nearest edge of the flag's window, in seconds.

    Positive when the flag is set at the sample nearest around, negative when
    it is not. Each edge is the midpoint between neighbouring samples whose
    flags differ, the lags wrapped to half a period either side of around.
    """
    offsets = wrap(_finite("lags", lags, 3) - around, period)
    flags = np.asarray(flags, dtype=bool)
    if flags.size != offsets.size:
        raise DetectorError(f"{offsets.size} lags against {flags.size} flags")
    if not np.any(flags):
        raise DetectorError("the flag is never set")
    if np.all(flags):
        raise DetectorError("the flag is set at every sample, so its window has no edge")
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    changes = np.flatnonzero(flags[1:] != flags[:-1])
    edges = (offsets[changes] + offsets[changes + 1]) / 2
    inside = bool(flags[int(np.argmin(np.abs(offsets)))])
    nearest = float(np.min(np.abs(edges)))
    return nearest if inside else -nearest


def pulse_timing(reference_edges, rises, falls):
    """Median delay from each reference edge to the next pulse rise, and the pulse width."""
    reference_edges = _finite("reference edges", reference_edges)
    rises = _finite("pulse rises", rises)
    falls = _finite("pulse falls", falls)
    delays, widths = [], []
    for edge in reference_edges:
        later = rises[rises > edge]
        if later.size == 0:
            break
        fall = falls[falls > later[0]]
        if fall.size == 0:
            break
        delays.append(later[0] - edge)
        widths.append(fall[0] - later[0])
    if not delays:
        raise DetectorError("no pulse follows a reference edge")
    return float(np.median(delays)), float(np.median(widths))


# Spur

def fourier_amplitude(time, signal, frequency, start, cycles):
    """Peak amplitude at one frequency over whole cycles from start, a straight drift removed."""
    time = _finite("time", time, 2)
    signal = _finite("signal", signal, 2)
    if time.size != signal.size:
        raise DetectorError(f"{time.size} times against {signal.size} values")
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise DetectorError("the frequency must be positive and the cycles a whole number")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise DetectorError(
            f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the record")
    grid = start + (np.arange(int(cycles) * 400) + 0.5) / (400 * frequency)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), (grid - grid.mean()) * frequency,
                             np.cos(angle), np.sin(angle)))
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def edge_step(edges, samples, guard):
    """Mean step (s) that each sample adds to the ring's edge times.

    The edges are fitted with a straight line in their count plus a step
    at every sample; edges within guard after a sample are left out,
    since the kick settles there. Positive steps make later edges.
    """
    edges = _finite("ring edges", edges, 8)
    samples = _finite("sample times", samples, 1)
    count = np.arange(edges.size, dtype=float)
    passed = np.searchsorted(samples, edges, side="right").astype(float)
    since = edges - np.concatenate(([-np.inf], samples))[passed.astype(int)]
    keep = since > guard
    if np.unique(passed[keep]).size < 2:
        raise DetectorError("the ring edges do not span a sample, so no step can be fitted")
    basis = np.column_stack((np.ones(keep.sum()), count[keep], passed[keep]))
    if np.linalg.matrix_rank(basis) < 3:
        raise DetectorError("the samples fall at a steady count of edges, so the step and period mix")
    solution, *_ = np.linalg.lstsq(basis, edges[keep], rcond=None)
    return float(solution[2])


def spur_dbc(kvco, v1, f_ref, f_vco, dt_k):
    """Reference spur in dBc from the control ripple and the kickback step."""
    for name, number in (("Kvco", kvco), ("V1", v1), ("f_ref", f_ref), ("f_vco", f_vco),
                         ("dt_k", dt_k)):
        if not isinstance(number, (int, float, np.floating)) or not math.isfinite(number):
            raise DetectorError(f"{name} is not a finite number: {number!r}")
    if kvco <= 0 or f_ref <= 0 or f_vco <= 0:
        raise DetectorError("Kvco, f_ref and f_vco must be positive")
    beta = abs(kvco * v1) / f_ref + 2 * f_vco * abs(dt_k)
    if beta <= 0:
        raise DetectorError("ripple and kickback are both zero, so the spur has no level")
    return 20 * math.log10(beta / 2)


# Filter from its netlist

SHEET_OHM = 325.0
HEAD_OHM = 345.8312
MIM_F_PER_UM2 = 2.0e-15


def _parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            try:
                found[key.lower()] = float(text)
            except ValueError:
                pass
    return found


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside = [], False
    for line in joined.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name.lower()
            continue
        if inside and words[:1] and words[0].lower().startswith(".ends"):
            return lines
        if inside and words and not words[0].startswith("*"):
            lines.append(words)
    raise DetectorError(f"subcircuit {name} not found in the netlist")


def poly_resistance(w, l):
    """High-resistance poly resistor in ohms, with the kit's nominal sheet and head values."""
    weff = w - 0.001
    return SHEET_OHM * (l + 0.247) / weff + HEAD_OHM / (weff + 0.1558)


def filter_values(text, node="vctrl", name="filter"):
    """R, C1 and C2 of the filter read from its netlist text.

    C2 is the MIM capacitance on the node that the hold switch reaches
    from vctrl, R the poly resistance from that node to the C1 node, and
    C1 the MIM capacitance there. Kit nominal sheet figures are used.
    """
    lines = subcircuit(text, name)
    resistors = [w for w in lines if "sky130_fd_pr__res_high_po" in [x.lower() for x in w]]
    capacitors = [w for w in lines if "sky130_fd_pr__cap_mim_m3_1" in [x.lower() for x in w]]

    def capacitance_on(net):
        total = 0.0
        for words in capacitors:
            if net in (words[1], words[2]) and "vss" in (words[1], words[2]):
                values = _parameters(words)
                count = values.get("mf", values.get("m", 1.0))
                total += MIM_F_PER_UM2 * values.get("w", 0) * values.get("l", 0) * count
        return total

    series = []
    for words in resistors:
        values = _parameters(words)
        if "w" not in values or "l" not in values:
            raise DetectorError(f"resistor {words[0]} lacks W or L")
        ends = (words[1], words[2])
        c_a, c_b = capacitance_on(ends[0]), capacitance_on(ends[1])
        if c_a > 0 and c_b > 0:
            series.append((poly_resistance(values["w"], values["l"]), ends, c_a, c_b))
    if len(series) != 1:
        raise DetectorError(f"{len(series)} resistors join two capacitor nodes in {name}, 1 expected")
    r, ends, c_a, c_b = series[0]
    if node and not any(node in words[1:4] for words in lines):
        raise DetectorError(f"{name} has no {node} net")
    if c_a >= c_b:
        return {"r_ohm": r, "c1_f": c_a, "c2_f": c_b, "nodes": (ends[1], ends[0])}
    return {"r_ohm": r, "c1_f": c_b, "c2_f": c_a, "nodes": ends}


def filter_nodes(text, name="filter"):
    """The filter's C2 node and C1 node, as named inside its subcircuit."""
    return filter_values(text, name=name)["nodes"]


# Held voltage drift

def droop(time, voltage, start, length):
    """Mean drift rate (V/s) of a voltage over a window."""
    time = _finite("time", time, 2)
    voltage = _finite("voltage", voltage, 2)
    if start < time[0] or start + length > time[-1] * (1 + 1e-12) or length <= 0:
        raise DetectorError("the droop window lies outside the record")
    window = (time >= start) & (time <= start + length)
    if window.sum() < 3:
        raise DetectorError("fewer than three points in the droop window")
    slope, _ = np.polyfit(time[window] - start, voltage[window], 1)
    return float(slope)


# Gain code and lock window

def code_steps(currents):
    """Largest ratio between adjacent codes' outputs and the span from the first to the last.

    Returns (step_max, span). The outputs must rise with the code.
    """
    currents = np.abs(_finite("code outputs", currents, 2))
    if np.any(currents == 0):
        raise DetectorError("a code gives no output")
    steps = currents[1:] / currents[:-1]
    if np.any(steps <= 1):
        raise DetectorError("the output does not rise with the code at step "
                            f"{int(np.argmin(steps))} to {int(np.argmin(steps)) + 1}")
    return float(np.max(steps)), float(currents[-1] / currents[0])


def rising_zero(inputs, outputs):
    """Input at which an output that rises through zero crosses it, interpolated linearly.

    Exactly one crossing is allowed, so that a garbled sweep fails rather
    than giving a zero at random.
    """
    inputs = _finite("inputs", inputs, 2)
    outputs = _finite("outputs", outputs, 2)
    if inputs.size != outputs.size:
        raise DetectorError(f"{inputs.size} inputs against {outputs.size} outputs")
    if np.any(np.diff(inputs) <= 0):
        raise DetectorError("inputs do not increase")
    signs = np.sign(outputs)
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size != 1:
        raise DetectorError(f"the output crosses zero {changes.size} times, once needed")
    k = int(changes[0])
    if outputs[k + 1] < outputs[k]:
        raise DetectorError("the output falls through zero")
    return float(inputs[k] - outputs[k] * (inputs[k + 1] - inputs[k]) / (outputs[k + 1] - outputs[k]))


def window_edges(inputs, flags):
    """Low and high edges of the one run of set flags over increasing inputs.

    Each edge is the midpoint between the last input with the flag set and
    the first without it; the run must not touch either end.
    """
    inputs = _finite("inputs", inputs, 3)
    flags = np.asarray(flags, dtype=bool)
    if flags.size != inputs.size:
        raise DetectorError(f"{inputs.size} inputs against {flags.size} flags")
    if np.any(np.diff(inputs) <= 0):
        raise DetectorError("inputs do not increase")
    set_at = np.nonzero(flags)[0]
    if set_at.size == 0:
        raise DetectorError("the flag is never set")
    low, high = int(set_at[0]), int(set_at[-1])
    if not np.all(flags[low:high + 1]):
        raise DetectorError("the flag is set in more than one run")
    if low == 0 or high == flags.size - 1:
        raise DetectorError("the flag holds to the end of the inputs, so its window has no bound")
    return (float((inputs[low] + inputs[low - 1]) / 2), float((inputs[high] + inputs[high + 1]) / 2))
