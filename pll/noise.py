"""Ring phase noise and loop noise sources"""

import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from pll import blocks, measure, passives

BOLTZMANN = 1.380649e-23
RING_NODE = "ph225"
GATED_NODE = "ph0"
KICKS = 25
CHECK_KICKS = (2, 7, 12, 17, 22)
KICK_CHARGE = 2e-15
CYCLES_A_KICK = 4
SETTLE_CYCLES = 1.5
KICKS_FROM_S = 50e-9
SNAPSHOT_FROM_S = 30e-9
SENSE_STEP_V = 5e-3
OFFSETS_HZ = np.logspace(4, 8, 41)
SPECTRUM = "dec 10 1k 1g"
WHITE_AT_HZ = 1e6
FLICKER_AT_HZ = 1e6
SLOPE_BAND_HZ = (1e5, 1e7)
EDGE_SPECTRUM = "dec 5 1k 100g"
SWITCHING_LOOP_GAIN = 20
EDGE_TIME_STEP_S = 5e-12
FIRST_REFERENCE_S = 2e-9
SECOND_REFERENCE_S = 14e-9
GM_STEP_V = 0.01
# the sampling path from the reference pin to the nfet switches' gate (stage, input, output)
SAMPLING_PATH = (("reference_receiver", "ref", "x1"), ("pulser", "x1", "cs"),
                 ("pulser", "cs", "zs"), ("pulser", "zs", "za"), ("pulser", "za", "samp"))
PULSER_PORTS = ("ref", "refo", "samp", "sampb", "pulse")


class NoiseError(Exception):
    """A noise input or simulation that cannot give the figure asked of it."""


def log(text):
    print(f"[noise] {text}", file=sys.stderr, flush=True)


def finite_array(values, name, minimum_length=1):
    return measure.finite_values(name, values, minimum_length, NoiseError)


# Impulse sensitivity

def kick_shifts(edges, kicks, settle_s, window=6, order=2):
    """Lasting delay (s, positive is later) of the ring's edges after each kick.

    A period is disturbed when it overlaps a kick or the settle_s after
    it. Each kick's delay is the sum of its disturbed periods' excess over
    a polynomial through the undisturbed periods within window cycles, so
    a slow drift of the bias does not enter. Returns the delays, the
    median undisturbed period and the rms misfit of that polynomial.
    """
    edges = finite_array(edges, "ring edges", 4)
    kicks = finite_array(kicks, "kick times")
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("ring edges do not increase")
    if np.any(np.diff(kicks) <= settle_s):
        raise NoiseError("kicks are closer together than the settling time")
    periods = np.diff(edges)
    starts, ends = edges[:-1], edges[1:]
    owner = np.full(periods.size, -1)
    for number, kick in enumerate(kicks):
        owner[(ends > kick) & (starts < kick + settle_s)] = number
    quiet = owner < 0
    index = np.arange(periods.size)
    shifts, misfits = [], []
    for number in range(kicks.size):
        disturbed = index[owner == number]
        if disturbed.size == 0:
            raise NoiseError(f"kick {number} at {kicks[number] * 1e9:.3f} ns has no ring edge after it")
        near = quiet & (np.abs(index - disturbed.mean()) <= window)
        if np.count_nonzero(near & (index < disturbed[0])) < 1 or \
                np.count_nonzero(near & (index > disturbed[-1])) < 1 or \
                np.count_nonzero(near) < order + 2:
            raise NoiseError(f"kick {number} at {kicks[number] * 1e9:.3f} ns has too few "
                             "undisturbed periods around it")
        fit = np.polynomial.polynomial.polyfit(index[near], periods[near], order)
        baseline = np.polynomial.polynomial.polyval(index, fit)
        shifts.append(float(np.sum(periods[disturbed] - baseline[disturbed])))
        misfits.append(periods[near] - baseline[near])
    misfit = float(np.sqrt(np.mean(np.concatenate(misfits) ** 2)))
    return np.array(shifts), float(np.median(periods[quiet])), misfit


def kick_phases(kicks, node_rising, period):
    """Phase of each kick (0 to 1) after the kicked node's last rising crossing."""
    kicks = finite_array(kicks, "kick times")
    node_rising = finite_array(node_rising, "node rising crossings", 2)
    index = np.searchsorted(node_rising, kicks) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the node's first rising crossing")
    return np.mod((kicks - node_rising[index]) / period, 1.0)


def isf_from_shifts(shifts_s, charge_c, period_s):
    """Phase sensitivity (rad/C) from edge delays; an earlier edge is a phase gain."""
    if charge_c == 0 or period_s <= 0:
        raise NoiseError("kick charge and period must be non-zero")
    return -2 * math.pi * np.asarray(shifts_s, dtype=float) / period_s / charge_c


def periodic_interp(x, phase, values):
    """Linear interpolation over one period of a table on phase 0..1."""
    phase = finite_array(phase, "phase table", 2)
    values = finite_array(values, "value table", 2)
    if phase.size != values.size:
        raise NoiseError(f"phase and value tables differ in length ({phase.size}, {values.size})")
    order = np.argsort(phase)
    phase, values = np.mod(phase[order], 1.0), values[order]
    closed_phase = np.concatenate((phase[-1:] - 1.0, phase, phase[:1] + 1.0))
    closed_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.mod(x, 1.0), closed_phase, closed_values)


# Hajimiri-Lee conversion

GRID = np.linspace(0.0, 1.0, 2000, endpoint=False)


def white_coefficient(isf_phase, isf, noise_phase, white_a2_per_hz):
    """Mean over the cycle of h(x)^2 S(x), in rad^2/s^2/Hz, for one node."""
    h = periodic_interp(GRID, isf_phase, isf)
    s = periodic_interp(GRID, noise_phase, white_a2_per_hz)
    if np.any(s < 0):
        raise NoiseError("a white noise density is negative")
    return float(np.mean(h ** 2 * s))


def flicker_coefficient(isf_phase, isf, noise_phase, flicker_a2):
    """Sum over devices of (mean of h(x) sqrt(F(x)))^2, rad^2/s^2, for one node.

    flicker_a2 maps a device to its flicker coefficient F = S f (A^2) at
    each bias point; a device's flicker is one source whose size follows
    its bias, so its terms add in amplitude over the cycle.
    """
    h = periodic_interp(GRID, isf_phase, isf)
    total = 0.0
    for name, values in flicker_a2.items():
        values = finite_array(values, f"flicker of {name}", 2)
        if np.any(values < 0):
            raise NoiseError(f"flicker of {name} is negative")
        amplitude = periodic_interp(GRID, noise_phase, np.sqrt(values))
        total += float(np.mean(h * amplitude)) ** 2
    return total


def phase_psd(offsets_hz, white, flicker, exponent=1.0, reference_hz=FLICKER_AT_HZ):
    """One-sided phase PSD (rad^2/Hz) of a node's white and flicker terms.

    white is in rad^2/s^2/Hz; flicker (rad^2/s^2) is the flicker density
    at reference_hz times reference_hz, falling as f^-exponent.
    """
    offsets = finite_array(offsets_hz, "offsets")
    if np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    if not 0.5 <= exponent <= 1.5:
        raise NoiseError(f"flicker exponent {exponent:g} is outside 0.5 to 1.5")
    flicker_density = flicker / reference_hz * (reference_hz / offsets) ** exponent
    return (white + flicker_density) / (2 * math.pi * offsets) ** 2


def dbc_per_hz(phase_psd_rad2):
    """L(f) from the one-sided phase PSD, L = S_phi / 2."""
    return 10 * np.log10(np.asarray(phase_psd_rad2, dtype=float) / 2)


def frequency_to_phase(offsets_hz, frequency_psd_hz2):
    """One-sided phase PSD (rad^2/Hz) of a frequency noise (Hz^2/Hz)."""
    offsets = finite_array(offsets_hz, "offsets")
    return np.asarray(frequency_psd_hz2, dtype=float) / offsets ** 2


def detector_phase_psd(current_a2_per_hz, charge_gain_c_per_s, pulse_width_s, f_ref_hz, f_ring_hz):
    """Phase PSD (rad^2/Hz) at the ring that gives the pump's averaged output noise.

    The pump's noise reaches vctrl only while the pulse is on, so its mean
    density is the on density times the duty; one second of lag gives
    charge_gain times f_ref of mean current.
    """
    for name, number in (("charge gain", charge_gain_c_per_s), ("pulse width", pulse_width_s),
                         ("reference frequency", f_ref_hz), ("ring frequency", f_ring_hz)):
        if not number or not math.isfinite(number) or number <= 0:
            raise NoiseError(f"detector noise needs a positive {name}, not {number!r}")
    duty = pulse_width_s * f_ref_hz
    if duty > 1:
        raise NoiseError(f"pulse width {pulse_width_s:g} s is longer than the reference period")
    lag_psd = np.asarray(current_a2_per_hz, dtype=float) * duty / (charge_gain_c_per_s * f_ref_hz) ** 2
    return lag_psd * (2 * math.pi * f_ring_hz) ** 2


def edge_noise_floor(jitter_s, f_ring_hz):
    """Phase PSD (rad^2/Hz) of white edge jitter spread evenly up to half the ring frequency."""
    return (2 * math.pi * f_ring_hz * jitter_s) ** 2 / (f_ring_hz / 2)


# Noise spectra

def read_noise(path, sense):
    """Total, per-device and per-device flicker densities (A^2/Hz) of one .noise run."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: noise file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: noise file holds no spectrum")
    header = lines[0].split()
    if header[0] != "frequency" or "onoise_spectrum" not in header:
        raise NoiseError(f"{path}: not a noise spectrum (columns {' '.join(header[:3])} ...)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: rows do not match the header or hold bad numbers")
    column = {name: index for index, name in enumerate(header)}
    frequency = data[:, 0]
    total = data[:, column["onoise_spectrum"]] ** 2 / sense ** 2
    flicker = {}
    for name, index in column.items():
        if name.startswith("onoise.") and name.endswith(".1overf"):
            device = name[len("onoise."):-len(".1overf")]
            flicker[device] = data[:, index] ** 2 / sense ** 2
    return frequency, total, flicker


def split_noise(frequency, total, flicker, white_at=WHITE_AT_HZ, flicker_at=FLICKER_AT_HZ):
    """White density (A^2/Hz), each device's flicker F = S f at flicker_at (A^2), and the flicker slope."""
    log_f = np.log(frequency)
    at = lambda values, hz: float(np.exp(np.interp(math.log(hz), log_f,
                                                   np.log(np.maximum(values, 1e-60)))))
    flicker_total = sum(flicker.values()) if flicker else np.zeros_like(total)
    white = at(total - flicker_total, white_at)
    coefficients = {device: at(values, flicker_at) * flicker_at
                    for device, values in flicker.items()}
    low, high = SLOPE_BAND_HZ
    exponent = math.log(at(flicker_total, low) / at(flicker_total, high)) / math.log(high / low) \
        if np.any(flicker_total > 0) else 1.0
    return white, coefficients, exponent


# Deck pieces

def band_lines(band, vdd):
    return [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]

def hold_lines(voltages):
    return [f"vhold_{node} {node} 0 {volts:.6f}" for node, volts in voltages.items()]


def control_noise(output, file, spectrum=SPECTRUM):
    return [f"noise v({output}) vnoise_in {spectrum} 1",
            "setplot noise1", f"wrdata {file} all", "destroy all"]


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError(f"netlist has no subcircuit {cell}")
    return match.group(1).split()


def instance(netlist_text, cell, name, connections):
    """An instance line connected by port name; a port without a net is an error."""
    ports = subckt_ports(netlist_text, cell)
    missing = [port for port in ports if port.lower() not in connections]
    if missing:
        raise NoiseError(f"no net given for {cell} port(s) {', '.join(missing)}")
    return f"{name} " + " ".join(connections[port.lower()] for port in ports) + f" {cell}"


# Ring runs

def ring_body(vdd, band, vctrl, kicks=()):
    """Ring and bias with vctrl held, the bias feeding the ring through sense sources."""
    lines = ["* ring and bias at the lock point, ring released from its held state",
             *blocks.supplies(vdd),
             f"vbias_en bias_en 0 {vdd}",
             f"ven en 0 PWL(0 0 1n 0 1.1n {vdd})",
             *band_lines(band, vdd),
             f"vctrl vctrl 0 {vctrl:.6f}",
             "xbias vdd vss bias_en vctrl vbn_bias vbp_bias ibias bias",
             "xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1",
             "* sense sources step the ring's bias for its sensitivity",
             "vsense_n vbn vbn_bias 0",
             "vsense_p vbp vbp_bias 0",
             "xring vdd vss vbn vbp en band0 band1 band2 " + " ".join(blocks.RING_TAPS) + " ring"]
    lines += blocks.tap_loads()
    for label, points in kicks:
        lines.append(f"ikick_{label} 0 {RING_NODE} PWL({points})")
    return lines


def kick_pulses(times, charge, width):
    """PWL points of triangular current pulses of the given charge centred on times."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - width / 2, 0.0), (at, peak), (at + width / 2, 0.0)]
    return " ".join(f"{at * 1e9:.6f}n {level:.6g}" for at, level in points)


def sensitivity(sim, band, vctrl, f_guess):
    """Frequency at the lock point and its slope against vbn and vbp (Hz/V)."""
    stop, measure_from = 24e-9, 12e-9
    step = 1 / f_guess / 100
    body = "\n".join(ring_body(sim.vdd, band, vctrl))
    control = []
    for number, (source, volts) in enumerate((("vsense_n", 0.0), ("vsense_n", SENSE_STEP_V),
                                              ("vsense_p", SENSE_STEP_V))):
        control += ["alter vsense_n dc = 0", "alter vsense_p dc = 0",
                    f"alter {source} dc = {volts}",
                    f"tran {step * 1e12:.4f}p {stop * 1e9:.2f}n 0 {step * 1e12:.4f}p",
                    f"wrdata sense{number}.txt v(ph0) v(ph180) v(vbn) v(vbp)", "destroy all"]
    folder = sim.run("sensitivity", body, control)
    frequencies, bias = [], None
    for number in range(3):
        data = sim.wave(folder, f"sense{number}.txt", ("ph0", "ph180", "vbn", "vbp"))
        try:
            edges = measure.crossings(data["time"], data["ph0"] - data["ph180"], 0.0, "rising",
                                      name="ph0 - ph180")
            frequencies.append(measure.edge_frequency(edges, measure_from))
        except measure.MeasurementError as error:
            raise NoiseError(f"sensitivity run {number}: {error}") from None
        if number == 0:
            settled = data["time"] >= measure_from
            bias = (float(np.mean(data["vbn"][settled])), float(np.mean(data["vbp"][settled])))
    k_n = (frequencies[1] - frequencies[0]) / SENSE_STEP_V
    k_p = (frequencies[2] - frequencies[0]) / SENSE_STEP_V
    log(f"ring {frequencies[0] * 1e-6:.2f} MHz, df/dvbn {k_n * 1e-6:.0f} MHz/V, "
        f"df/dvbp {k_p * 1e-6:.0f} MHz/V, vbn {bias[0]:.4f} V, vbp {bias[1]:.4f} V")
    return {"frequency": frequencies[0], "k_vbn": k_n, "k_vbp": k_p,
            "vbn": bias[0], "vbp": bias[1]}


def kick_run(sim, band, vctrl, frequency, charge=KICK_CHARGE):
    """One transient with KICKS kicks across a cycle, then larger check kicks."""
    period = 1 / frequency
    width = period / 50
    start = KICKS_FROM_S
    times = [start + k * CYCLES_A_KICK * period + (k + 0.5) / KICKS * period for k in range(KICKS)]
    check_start = times[-1] + CYCLES_A_KICK * period
    check = [check_start + n * CYCLES_A_KICK * period + (k + 0.5) / KICKS * period
             for n, k in enumerate(CHECK_KICKS)]
    # two periods of margin after the last kick, so a ring a little slower than frequency still
    # leaves undisturbed periods after it
    stop = check[-1] + (CYCLES_A_KICK + 2) * period
    step = period / 200
    body = "\n".join(ring_body(sim.vdd, band, vctrl,
                               kicks=(("small", kick_pulses(times, charge, width)),
                                      ("large", kick_pulses(check, 2 * charge, width)))))
    probes = " ".join(f"v({tap})" for tap in blocks.RING_TAPS)
    control = ["option reltol=1e-4",
               f"tran {step * 1e12:.4f}p {stop * 1e9:.3f}n 0 {step * 1e12:.4f}p",
               f"wrdata kicks.txt {probes}"]
    folder = sim.run("kicks", body, control)
    data = sim.wave(folder, "kicks.txt", blocks.RING_TAPS)
    return data, np.array(times), np.array(check)


def isf_measurement(data, times, check, frequency, charge, vdd):
    """ISF table of the kicked node and the linearity of the larger kicks."""
    period = 1 / frequency
    t = data["time"]
    try:
        differential = data["ph0"] - data["ph180"]
        rising = measure.crossings(t, differential, 0.0, "rising", name="ph0 - ph180")
        falling = measure.crossings(t, differential, 0.0, "falling", name="ph0 - ph180")
        node_rising = measure.crossings(t, data[RING_NODE], vdd / 2, "rising", name=RING_NODE)
    except measure.MeasurementError as error:
        raise NoiseError(f"kick run: {error}") from None
    settled = 10e-9
    rising, falling = rising[rising > settled], falling[falling > settled]
    kicks = np.concatenate((times, check))
    rise_shifts, rise_period, rise_misfit = kick_shifts(rising, kicks, SETTLE_CYCLES * period)
    fall_shifts, fall_period, fall_misfit = kick_shifts(falling, kicks, SETTLE_CYCLES * period)
    shifts = (rise_shifts + fall_shifts) / 2
    fitted = (rise_period + fall_period) / 2
    residual = max(rise_misfit, fall_misfit)
    spread = float(np.max(np.abs(rise_shifts - fall_shifts)))
    if spread > 0.2 * np.max(np.abs(shifts)):
        raise NoiseError(f"kick run: rising and falling edges disagree on a kick's delay by "
                         f"{spread * 1e15:.0f} fs, over a fifth of the largest delay")
    phases = kick_phases(kicks, node_rising, fitted)
    sizes = np.concatenate((np.full(times.size, charge), np.full(check.size, 2 * charge)))
    isf = isf_from_shifts(shifts, 1.0, fitted) / sizes
    small_phase, small = phases[:times.size], isf[:times.size]
    large_phase, large = phases[times.size:], isf[times.size:]
    predicted = periodic_interp(large_phase, small_phase, small)
    linearity = float(np.max(np.abs(large - predicted)) / np.max(np.abs(small)))
    log(f"kicks: period {fitted * 1e12:.3f} ps, baseline misfit {residual * 1e15:.1f} fs, "
        f"rising and falling edges differ by up to {spread * 1e15:.0f} fs, "
        f"largest delay {np.max(np.abs(shifts)) * 1e12:.3f} ps, "
        f"2x kicks differ by {linearity * 100:.1f}% of the peak")
    return {"phase": small_phase, "isf": small, "period": fitted, "residual": residual,
            "edge_spread": spread,
            "linearity": linearity, "check_phase": large_phase, "check_isf": large}


def all_crossings(t, v, level, direction):
    try:
        return measure.crossings(t, v, level, direction)
    except measure.MeasurementError:
        return np.array([])


def node_instants(t, v, vdd, start):
    """Eight instants over one cycle of a node: edges at 20, 50, 80%, and mid plateaus.

    Returns the absolute times and their phases after the node's rising crossing.
    """
    try:
        rising = measure.crossings(t, v, vdd / 2, "rising", name="ring node")
    except measure.MeasurementError as error:
        raise NoiseError(f"snapshot: {error}") from None
    rising = rising[rising > start]
    if rising.size < 2:
        raise NoiseError("snapshot: fewer than two settled rising crossings")
    first, second = rising[0], rising[1]
    inside = (t >= first - 0.05 * (second - first)) & (t <= second)
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    cycle = (t >= first) & (t <= second)

    def cross(fraction, direction, after):
        level = low + fraction * (high - low)
        found = all_crossings(t[cycle], v[cycle], level, direction)
        found = found[found >= after]
        if found.size:
            return float(found[0])
        # a rise that starts before the cycle's first crossing wraps to its end
        earlier = all_crossings(t[inside], v[inside], level, direction)
        if earlier.size == 0:
            raise NoiseError(f"snapshot: node never crosses {level:.3f} V {direction}")
        return float(earlier[0] + (second - first))

    try:
        r80 = cross(0.8, "rising", first)
        f80 = cross(0.8, "falling", r80)
        f50 = cross(0.5, "falling", f80)
        f20 = cross(0.2, "falling", f50)
        r20 = cross(0.2, "rising", f20)
    except IndexError as error:
        raise NoiseError(f"snapshot: node levels not found ({error})") from None
    instants = np.array([first, r80, (r80 + f80) / 2, f80, f50, f20, (f20 + r20) / 2, r20])
    phases = np.mod((instants - first) / (second - first), 1.0)
    return instants, phases


def frozen_noise(sim, data, bias, nodes, start):
    """Noise current into each node at its eight instants, the ring's nodes frozen."""
    t = data["time"]
    vdd = sim.vdd
    body = ["* ring frozen at one instant, bias ideal",
            *blocks.supplies(vdd), f"ven en 0 {vdd}", *sim.band_lines,
            f"vbn vbn 0 {bias['vbn']:.6f}", f"vbp vbp 0 {bias['vbp']:.6f}",
            "xring vdd vss vbn vbp en band0 band1 band2 " + " ".join(blocks.RING_TAPS) + " ring",
            "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
            *hold_lines({tap: 0.9 for tap in blocks.RING_TAPS})]
    body += [f"hsense_{node} sense_{node} 0 vhold_{node} 1" for node in nodes]
    control, plan = [], []
    for node in nodes:
        instants, phases = node_instants(t, data[node], vdd, start)
        for number, at in enumerate(instants):
            for tap in blocks.RING_TAPS:
                control.append(f"alter vhold_{tap} dc = {float(np.interp(at, t, data[tap])):.6f}")
            file = f"{node}_{number}.txt"
            control += control_noise(f"sense_{node}", file)
            plan.append((node, number, phases[number], file))
    folder = sim.run("frozen", "\n".join(body), control)

    result = {}
    for node, number, phase, file in plan:
        frequency, total, flicker = read_noise(folder / file, 1.0)
        white, coefficients, exponent = split_noise(frequency, total, flicker)
        entry = result.setdefault(node, {"phase": [], "white": [], "flicker": {},
                                         "exponent": []})
        entry["exponent"].append(exponent)
        entry["phase"].append(phase)
        entry["white"].append(white)
        for device, value in coefficients.items():
            entry["flicker"].setdefault(device, []).append(value)
    for node, entry in result.items():
        log(f"{node}: white {min(entry['white']):.3g} to {max(entry['white']):.3g} A^2/Hz "
            f"over the cycle")
    return result


def ring_noise(isf, frozen, offsets=OFFSETS_HZ):
    """L(f) of the ring from its eight nodes' independent noise.

    The first stage's two nodes take the noise measured on ph0 (its bias
    passes through the enable gates) and the other six that measured on
    ph225. Every node's waveform is the kicked node's shifted in time, so
    each takes the kicked node's ISF against its own phase.
    """
    counts = {RING_NODE: 6, GATED_NODE: 2}
    white = flicker = 0.0
    parts = {}
    exponent = flicker_exponent(frozen)
    for node, count in counts.items():
        entry = frozen[node]
        w = white_coefficient(isf["phase"], isf["isf"], entry["phase"], entry["white"])
        f = flicker_coefficient(isf["phase"], isf["isf"], entry["phase"], entry["flicker"])
        parts[node] = (w, f)
        white += count * w
        flicker += count * f
    psd = phase_psd(offsets, white, flicker, exponent)
    corner = FLICKER_AT_HZ * (flicker / white / FLICKER_AT_HZ) ** (1 / exponent)
    return psd, white, flicker, exponent, corner, parts


def flicker_exponent(frozen):
    """The flicker slope at the bias point with the most flicker, where it matters most."""
    best, exponent = -1.0, 1.0
    for entry in frozen.values():
        totals = np.sum(list(entry["flicker"].values()), axis=0)
        index = int(np.argmax(totals))
        if totals[index] > best:
            best, exponent = float(totals[index]), float(entry["exponent"][index])
    return exponent


# Other sources

def read_dc(path, name):
    """Swept source value and one voltage from a dc sweep's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: dc sweep file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except (ValueError, IndexError) as error:
        raise NoiseError(f"{path}: unreadable dc sweep ({error})") from None
    header = [word.lower() for word in lines[0].split()]
    if f"v({name})" not in header or data.shape[0] < 3:
        raise NoiseError(f"{path}: no v({name}) column or too few points")
    return data[:, 0], data[:, header.index(f"v({name})")]


def switching_point(sweep, output, vdd):
    """Input where the output crosses vdd/2, and the gain there."""
    try:
        crossing = measure.crossings(sweep, output, vdd / 2, "falling", name="buffer output")
    except measure.MeasurementError:
        try:
            crossing = measure.crossings(sweep, output, vdd / 2, "rising", name="buffer output")
        except measure.MeasurementError as error:
            raise NoiseError(f"buffer: {error}") from None
    point = float(crossing[0])
    gain = float(abs(np.interp(point, sweep, np.gradient(output, sweep))))
    if gain <= 0:
        raise NoiseError("buffer has no gain at its switching point")
    return point, gain


def integrated(frequency, density):
    """Integral of a density over a sweep, by the trapezoid rule."""
    return float(np.trapezoid(density, frequency))


def sources_run(sim, vctrl, bias, frozen_at, gain_code):
    """.noise of the bias (as ring frequency) and of the gm pump's output current."""
    vdd = sim.vdd
    body = ["* bias driving a frozen ring",
            *blocks.supplies(vdd), f"ven en 0 {vdd}", *sim.band_lines,
            f"vctrl vctrl 0 {vctrl:.6f}",
            "xbias vdd vss en vctrl vbn vbp ibias bias",
            "xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1",
            "xring vdd vss vbn vbp en band0 band1 band2 " + " ".join(blocks.RING_TAPS) + " ring",
            *hold_lines(frozen_at),
            f"bfrequency ring_hz 0 V = {bias['k_vbn']:.6g} * v(vbn) + {bias['k_vbp']:.6g} * v(vbp)",
            "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
            "",
            "* gm pump steering into a held vctrl, inputs balanced, its own bias",
            "xpump_bias vdd vss en vctrl pump_vbn pump_vbp pump_ibias bias",
            "cpump_vbn pump_vbn 0 1p", "cpump_vbp pump_vbp 0 1p",
            f"vpump_out pump_out 0 {vctrl:.6f}",
            "hpump pump_sense 0 vpump_out 1",
            f"vholdp holdp 0 {vdd / 2:.4f}",
            "vholdn holdn holdp 0",
            f"vpulse pulse 0 {vdd}",
            *[f"vgain{bit} gain{bit} 0 {vdd * ((gain_code >> bit) & 1)}" for bit in range(3)],
            instance(sim.netlist_text, "gmpump", "xgmpump",
                     {"vdd": "vdd", "vss": "vss", "en": "en", "ibias": "pump_ibias",
                      "gain0": "gain0", "gain1": "gain1", "gain2": "gain2", "holdp": "holdp",
                      "holdn": "holdn", "pulse": "pulse", "vctrl": "pump_out"})]
    control = [*control_noise("ring_hz", "bias.txt"), *control_noise("pump_sense", "pump.txt")]

    # pump transconductance at the same bias, holdn stepped either side of holdp
    for label, volts in (("below", -GM_STEP_V / 2), ("above", GM_STEP_V / 2)):
        control += [f"alter vholdn dc = {volts:.6f}", "op",
                    f"let pump_{label}_a = i(vpump_out)", f"print pump_{label}_a"]
    return sim.run("sources", "\n".join(body), control)


def pump_transconductance(folder):
    """Differential transconductance (A/V) of the gm pump from the sources run's two points."""
    figures = blocks.printed_figures((Path(folder) / "sources.log").read_text())
    try:
        gm = abs(figures["pump_below_a"] - figures["pump_above_a"]) / GM_STEP_V
    except KeyError as missing:
        raise NoiseError(f"sources: {missing.args[0]} not printed") from None
    if gm <= 0:
        raise NoiseError("sources: the gm pump's current does not move with its input")
    return gm


def buffer_body(sim, common, offset):
    return ["* output buffer driven differentially about the ring's crossing level, 100 fF load",
            *blocks.supplies(sim.vdd),
            f"vbuf_cm buf_cm 0 {common:.4f}",
            f"vbuf_diff buf_inp buf_cm {offset:.6f}",
            "ebuf_n buf_inn buf_cm buf_cm buf_inp 1",
            instance(sim.netlist_text, "outbuf", "xoutbuf",
                     {"vdd": "vdd", "vss": "vss", "inp": "buf_inp", "inn": "buf_inn",
                      "out": "buf_out"}),
            "cbuf_load buf_out 0 100f",
            "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]


def buffer_run(sim, common):
    """Switching point, gain and output noise of the output buffer held there."""
    body = "\n".join(buffer_body(sim, common, 0.0))
    folder = sim.run("buffer_dc", body, ["dc vbuf_diff -0.05 0.05 0.00002",
                                          "wrdata buffer_dc.txt v(buf_out)"])
    sweep, output = read_dc(folder / "buffer_dc.txt", "buf_out")
    offset, gain = switching_point(sweep, output, sim.vdd)
    folder = sim.run("buffer", "\n".join(buffer_body(sim, common, offset)),
                     control_noise("buf_out", "buffer.txt"))
    frequency, total, _ = read_noise(folder / "buffer.txt", 1.0)
    return offset, gain, math.sqrt(integrated(frequency, total))


def corner_temperature(header):
    """Temperature (K) from the corner header's .temp line."""
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise NoiseError(f"corner header {header} has no .temp line")
    return float(match.group(1)) + 273.15


# Sampling instant and sampler

def front_copy(sim, copy, ref_net):
    """Pulser, sampler and lock detector of one copy, the ring taps held apart."""
    nets = {port: f"{port}{copy}" for port in PULSER_PORTS}
    nets["ref"] = ref_net
    return [sim.instance("pulser", f"pulser{copy}", **nets),
            sim.instance("sampler", f"sampler{copy}", inp="tap_low", inn="tap_high",
                         samp=nets["samp"], sampb=nets["sampb"], holdp=f"holdp{copy}",
                         holdn=f"holdn{copy}"),
            sim.instance("lockdet", f"lockdet{copy}", inp="tap_low", inn="tap_high",
                         samp=nets["samp"], sampb=nets["sampb"], latch=nets["pulse"],
                         holdp=f"holdp{copy}", holdn=f"holdn{copy}", quad=f"quad{copy}",
                         inwin=f"inwin{copy}"),
            f"xrefoload{copy} {nets['refo']} vss vss vdd vdd refo_load{copy} "
            "sky130_fd_sc_hd__buf_1"]


def path_net(copy, node):
    return f"{node}{copy}" if node in PULSER_PORTS else f"xpulser{copy}.{node}"


def front_supplies(vdd):
    return [*blocks.supplies(vdd), f"ven en 0 {vdd}", "vtap_low tap_low 0 0",
            f"vtap_high tap_high 0 {vdd}"]


def edge_slopes(time, waves, vdd, after):
    """Slope (V/s) and time of each node's first crossing of vdd/2 after a time."""
    found = {}
    for node, wave in waves.items():
        edges = []
        for direction in ("rising", "falling"):
            crossing = all_crossings(time, wave, vdd / 2, direction)
            crossing = crossing[crossing > after]
            if crossing.size:
                edges.append((float(crossing[0]), direction))
        if not edges:
            raise NoiseError(f"sampling path: {node} does not cross {vdd / 2:.3f} V after "
                             f"{after * 1e9:.2f} ns")
        at, direction = min(edges)
        derivative = np.gradient(wave, time)
        found[node] = {"time": at, "direction": direction,
                       "slope": float(abs(np.interp(at, time, derivative)))}
    return found


def stage_timing(frequency, total, flicker, slope, f_ref_hz):
    """Timing noise (s^2/Hz) of one stage's output at its switching point.

    The output's white noise, integrated over the sweep, is one sample a
    reference period, so it spreads evenly to f_ref/2; its flicker moves
    the switching time directly. Both pass through the output's slope at
    its switching threshold.
    """
    if slope <= 0 or not math.isfinite(slope):
        raise NoiseError(f"a stage slope of {slope!r} V/s gives no timing noise")
    frequency = finite_array(frequency, "noise frequency", 2)
    flicker_total = sum(flicker.values()) if flicker else np.zeros_like(total)
    white = np.maximum(np.asarray(total) - flicker_total, 0.0)
    white_s2 = integrated(frequency, white) / slope ** 2
    return flicker_total / slope ** 2 + white_s2 / (f_ref_hz / 2), white_s2


def sampling_path(sim, f_ref_hz=50e6):
    """Timing noise of the sampling instant from the reference receiver and the pulser.

    One transient gives each node's slope at its switching threshold after
    a reference edge (the second, as the first wakes the pulser). Each stage
    is then held at its switching point by a source on its input node, in a
    copy of its own, and .noise gives its output noise there.
    """
    vdd = sim.vdd
    for cell in ("pulser", "sampler", "lockdet"):
        if not sim.has(cell):
            raise NoiseError(f"netlist has no subcircuit {cell}")
    rises = [FIRST_REFERENCE_S, SECOND_REFERENCE_S]
    stop = rises[-1] + 3e-9
    nets = {output: path_net(0, output) for _, _, output in SAMPLING_PATH}
    body = [*front_supplies(vdd), *blocks.reference(rises, stop, vdd), *front_copy(sim, 0, "ref")]
    probes = " ".join(f"v({net})" for net in ["ref", *nets.values()])
    folder = sim.run("sampling_edges", "\n".join(body),
                     [blocks.tran(EDGE_TIME_STEP_S, stop), f"wrdata edges.txt {probes}"])
    data = sim.wave(folder, "edges.txt", ["ref", *nets.values()])
    slopes = edge_slopes(data["time"], {"ref": data["ref"]}, vdd, rises[-1] - 1e-9)
    slopes.update(edge_slopes(data["time"], {node: data[net] for node, net in nets.items()}, vdd,
                              slopes["ref"]["time"]))
    pin = slopes["ref"]
    log("sampling path: " + ", ".join(
        f"{node} {item['direction']} {(item['time'] - pin['time']) * 1e12:.0f} ps "
        f"{item['slope'] * 1e-9:.2f} V/ns" for node, item in slopes.items()))

    # switching point of each stage alone, found by a feedback source around the inverting stage
    body = [*front_supplies(vdd), "vref_low ref_low 0 0"]
    control = ["op"]
    for copy, (_, source, output) in enumerate(SAMPLING_PATH, start=1):
        ref_net = path_net(copy, "ref") if source == "ref" else "ref_low"
        body += [f"efind{copy} {path_net(copy, source)} 0 VOL = "
                 f"'{vdd / 2:.4f} + {SWITCHING_LOOP_GAIN} * (v({path_net(copy, output)}) - "
                 f"{vdd / 2:.4f})'", *front_copy(sim, copy, ref_net)]
        control += [f"let point{copy} = v({path_net(copy, source)})", f"print point{copy}"]
    folder = sim.run("sampling_points", "\n".join(body), control)
    found = blocks.printed_figures((folder / "sampling_points.log").read_text())
    try:
        points = [found[f"point{copy}"] for copy in range(1, len(SAMPLING_PATH) + 1)]
    except KeyError as missing:
        raise NoiseError(f"sampling path: {missing.args[0]} not printed") from None

    # output noise of each stage at its switching point, one small deck a stage
    timing, rows = {}, []
    for copy, ((stage, source, output), point) in enumerate(zip(SAMPLING_PATH, points), start=1):
        ref_net = path_net(copy, "ref") if source == "ref" else "ref_low"
        body = [*front_supplies(vdd), "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k",
                "vref_low ref_low 0 0", f"vhold{copy} {path_net(copy, source)} 0 {point:.6f}",
                *front_copy(sim, copy, ref_net)]
        control = ["op", f"let level{copy} = v({path_net(copy, output)})", f"print level{copy}",
                   *control_noise(path_net(copy, output), f"stage{copy}.txt", EDGE_SPECTRUM)]
        name = f"sampling_noise{copy}"
        folder = sim.run(name, "\n".join(body), control)
        level = blocks.printed_figures((folder / f"{name}.log").read_text()).get(f"level{copy}")
        if level is None or not 0.25 * vdd <= level <= 0.75 * vdd:
            raise NoiseError(f"sampling path: {output} sits at {level!r} V with {source} held at "
                             f"{point:.4f} V, off its switching point")
        frequency, total, flicker = read_noise(folder / f"stage{copy}.txt", 1.0)
        psd, white_s2 = stage_timing(frequency, total, flicker, slopes[output]["slope"], f_ref_hz)
        timing[stage] = timing.get(stage, 0.0) + psd
        rows.append(f"{output} {math.sqrt(white_s2) * 1e15:.0f} fs white at {point:.4f} V in")
    log("sampling path: " + ", ".join(rows))
    return frequency, timing


def kt_over_c_lag(temperature_k, hold_f, gm_a_per_v, pulse_width_s, charge_gain_c_per_s):
    """Rms lag (s) of each sample from kT/C on both hold capacitors.

    One second of lag gives charge_gain of charge a period, and a held
    voltage gives gm times the pulse width of it, so the sampled slope is
    charge_gain / (gm pulse width).
    """
    for name, number in (("temperature", temperature_k), ("hold capacitance", hold_f),
                         ("pump transconductance", gm_a_per_v), ("pulse width", pulse_width_s),
                         ("charge gain", charge_gain_c_per_s)):
        if number is None or not math.isfinite(number) or number <= 0:
            raise NoiseError(f"kT/C needs a positive {name}, not {number!r}")
    slope = charge_gain_c_per_s / (gm_a_per_v * pulse_width_s)
    return math.sqrt(2 * BOLTZMANN * temperature_k / hold_f) / slope, slope


def lag_to_ring(lag_s2_per_hz, f_ring_hz):
    """Ring phase PSD (rad^2/Hz) of a lag PSD (s^2/Hz) at the detector."""
    return np.asarray(lag_s2_per_hz, dtype=float) * (2 * math.pi * f_ring_hz) ** 2


def measure_noise(folder, header, netlist, vdd, band, vctrl, f_ring_hz, gain_code=4,
                  charge_gain_c_per_s=None, pulse_width_s=None, f_ref_hz=50e6):
    """Every noise input of the model at one corner and ratio, as the model's noise dict.

    Every figure is an estimate: the ring's sensitivity comes from kicks
    in a noiseless transient and the sources from .noise at frozen bias
    points.
    """
    began = clock.time()
    for name, number in (("vdd", vdd), ("vctrl", vctrl), ("ring frequency", f_ring_hz)):
        if number is None or not math.isfinite(float(number)) or float(number) <= 0:
            raise NoiseError(f"noise measurement needs a positive {name}, not {number!r}")
    if int(band) != band or not 0 <= band <= 7:
        raise NoiseError(f"band must be 0 to 7, not {band!r}")
    sim = blocks.Simulator(folder, header, netlist, vdd)
    for cell in ("ring", "bias", "gmpump", "outbuf"):
        if not sim.has(cell):
            raise NoiseError(f"netlist {netlist} has no subcircuit {cell}")
    sim.band_lines = band_lines(band, vdd)
    log(f"band {band}, vctrl {vctrl:.4f} V, expecting {f_ring_hz * 1e-6:.1f} MHz")

    # ring frequency, bias sensitivity, kicks
    bias = sensitivity(sim, band, vctrl, f_ring_hz)
    data, times, check = kick_run(sim, band, vctrl, bias["frequency"])
    isf = isf_measurement(data, times, check, bias["frequency"], KICK_CHARGE, vdd)
    frequency = 1 / isf["period"]

    # ring device noise at eight instants of two nodes
    frozen = frozen_noise(sim, data, bias, (RING_NODE, GATED_NODE), SNAPSHOT_FROM_S)
    psd, white, flicker, exponent, corner, parts = ring_noise(isf, frozen)
    ring_l = dbc_per_hz(psd)
    log(f"ring L(1 MHz) {np.interp(6.0, np.log10(OFFSETS_HZ), ring_l):.1f} dBc/Hz, "
        f"flicker corner {corner * 1e-3:.0f} kHz, slope f^-{exponent:.2f} (estimate)")

    # ring crossing, for the buffer's common mode and slope
    t = data["time"]
    differential = data["ph0"] - data["ph180"]
    try:
        crossings = measure.crossings(t, differential, 0.0, "rising", name="ph0 - ph180")
    except measure.MeasurementError as error:
        raise NoiseError(f"kick run: {error}") from None
    crossings = crossings[(crossings > SNAPSHOT_FROM_S) & (crossings < times[0])]
    if crossings.size < 2:
        raise NoiseError("kick run: fewer than two settled crossings before the first kick")
    slope = float(np.mean(np.interp(crossings + 1e-12, t, differential)
                          - np.interp(crossings - 1e-12, t, differential)) / 2e-12)
    common = float(np.mean(np.interp(crossings, t, data["ph0"])))
    middle = crossings[0] + 0.5 * (crossings[1] - crossings[0])
    frozen_at = {tap: float(np.interp(middle, t, data[tap])) for tap in blocks.RING_TAPS}

    # bias and gm pump, then the buffer at its switching point
    folder_sources = sources_run(sim, vctrl, bias, frozen_at, gain_code)
    frequency_axis, bias_hz2, _ = read_noise(folder_sources / "bias.txt", 1.0)
    bias_l = dbc_per_hz(frequency_to_phase(frequency_axis, bias_hz2))
    bias_at = lambda hz: float(np.interp(math.log(hz), np.log(frequency_axis), bias_l))
    log(f"bias: L(100 kHz) {bias_at(1e5):.1f}, L(1 MHz) {bias_at(1e6):.1f} dBc/Hz (estimate)")

    pump_f, pump_total, pump_flicker = read_noise(folder_sources / "pump.txt", 1.0)
    pump_white, pump_coefficients, pump_exponent = split_noise(pump_f, pump_total, pump_flicker)
    pump_at_1m = float(np.exp(np.interp(math.log(1e6), np.log(pump_f), np.log(pump_total))))
    log(f"gm pump: {math.sqrt(pump_white) * 1e12:.2f} pA/rtHz white, "
        f"{math.sqrt(pump_at_1m) * 1e12:.2f} pA/rtHz at 1 MHz while the pulse is on")

    # sampling instant, hold capacitance and pump transconductance
    path_f, path_timing = sampling_path(sim, f_ref_hz)
    try:
        hold_f = passives.measure_hold(sim)
    except passives.PassivesError as error:
        raise NoiseError(f"hold: {error}") from None
    gm = pump_transconductance(folder_sources)
    log(f"gm pump: {gm * 1e6:.2f} uA/V between holdp and holdn")

    offset, gain, buffer_rms = buffer_run(sim, common)
    jitter = buffer_rms / gain / (slope / 2)
    buffer_floor = dbc_per_hz(edge_noise_floor(jitter, frequency))
    log(f"buffer: {buffer_rms * 1e3:.2f} mV rms at its output, gain {gain:.0f}, ring slope "
        f"{slope * 1e-9:.2f} V/ns, {jitter * 1e15:.0f} fs rms an edge, floor "
        f"{buffer_floor:.1f} dBc/Hz (estimate)")

    def table(offsets, levels):
        return [[float(f), round(float(level), 2)] for f, level in zip(offsets, levels)]

    keep = (frequency_axis >= 1e3) & (frequency_axis <= 1e8)
    result = {
        "estimate": "from kick sensitivities and .noise at frozen bias points; "
                    "ngspice devices are silent in transient",
        "temperature_k": corner_temperature(header),
        "ring_l_dbc_hz": table(OFFSETS_HZ, ring_l),
        "ring_flicker_corner_hz": corner,
        "ring_flicker_exponent": exponent,
        "ring_white_rad2_per_s2_hz": white,
        "ring_flicker_rad2_per_s2": flicker,
        "ring_isf_phase": [round(float(x), 5) for x in isf["phase"]],
        "ring_isf_rad_per_fc": [float(h) * 1e-15 for h in isf["isf"]],
        "ring_isf_linearity": isf["linearity"],
        "ring_isf_node": RING_NODE,
        "ring_f_hz": frequency,
        "bias_l_dbc_hz": table(frequency_axis[keep], bias_l[keep]),
        "bias_k_vbn_hz_per_v": bias["k_vbn"],
        "bias_k_vbp_hz_per_v": bias["k_vbp"],
        "detector_current_white_a2_per_hz": pump_white,
        "detector_current_a2_per_hz": table(pump_f[keep], pump_total[keep]),
        "detector_gain_code": int(gain_code),
        "buffer_jitter_s": jitter,
        "buffer_l_dbc_hz": [[1e3, round(buffer_floor, 2)], [1e8, round(buffer_floor, 2)]],
        "sampler_hold_f": hold_f,
        "detector_gm_a_per_v": gm,
        "cpu_s": sim.cpu_s,
    }
    if charge_gain_c_per_s is not None or pulse_width_s is not None:
        detector = dbc_per_hz(detector_phase_psd(pump_total, charge_gain_c_per_s,
                                                 pulse_width_s, f_ref_hz, frequency))
        result["detector_l_dbc_hz"] = table(pump_f[keep], detector[keep])
        log(f"detector: L(100 kHz) "
            f"{np.interp(5.0, np.log10(pump_f), detector):.1f} dBc/Hz at the ring (estimate)")
        lag, sampled_slope = kt_over_c_lag(result["temperature_k"], hold_f, gm, pulse_width_s,
                                           charge_gain_c_per_s)
        sampler = float(dbc_per_hz(lag_to_ring(lag ** 2 / (f_ref_hz / 2), frequency)))
        result["sampler_lag_s"] = lag
        result["sampled_slope_v_per_s"] = sampled_slope
        result["sampler_l_dbc_hz"] = [[1e3, round(sampler, 2)], [1e8, round(sampler, 2)]]
        log(f"sampler: kT/C on {hold_f * 1e15:.1f} fF a side, sampled slope "
            f"{sampled_slope * 1e-9:.3f} mV/ps, {lag * 1e15:.0f} fs rms a sample, "
            f"{sampler:.1f} dBc/Hz at the ring (estimate)")
    else:
        log("detector: no charge gain given, so only its current noise is returned")

    # the sampling instant's timing noise is lag noise at the detector
    path_keep = (path_f >= 1e3) & (path_f <= 1e8)
    for stage, psd in path_timing.items():
        levels = dbc_per_hz(lag_to_ring(psd, frequency))
        result[f"{stage}_l_dbc_hz"] = table(path_f[path_keep], levels[path_keep])
        log(f"{stage}: L(100 kHz) {np.interp(5.0, np.log10(path_f), levels):.1f} dBc/Hz "
            f"at the ring (estimate)")
    result["cpu_s"] = sim.cpu_s
    log(f"noise: {sim.cpu_s:.1f} s CPU in ngspice, {clock.time() - began:.0f} s wall")
    return result
