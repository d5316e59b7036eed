"""Phase noise and jitter"""

import math

import numpy as np

from .loop import sampled_loop_gain
from .params import ModelInputError, curve, lock_frequency, positive, value

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 25e6)

# Shares of the jitter budget at the slow corner, from the architecture's
# spur, static phase and noise budgets
# Assumed reference: a crystal source with a -150 dBc/Hz floor, not a measurement
REFERENCE_L_DBC_HZ = [[1e3, -130.0], [1e4, -145.0], [1e5, -150.0], [1e7, -150.0]]

BUDGET_PS = {"ring": 6.5, "resistor": 2.0, "detector": 3.0, "buffer": 2.0, "reference": 1.0}
LIMIT_PS = 12.0

# lag noise at the detector besides the gm pump's, each measured apart
SAMPLING_SOURCES = ("reference_receiver", "pulser", "sampler")

NOTE = ("estimate from simulated sensitivities and device noise (ngspice devices are silent "
        "in transient), integrated through the sampled closed loop with S_phi = 2 L(f)")


# input spectra

def log_interpolate(offsets, levels, f):
    """dBc/Hz between the given points, straight on log frequency, held flat beyond them."""
    return np.interp(np.log10(f), np.log10(offsets), levels)


def ring_free_running(params, f):
    """Free-running ring and bias L(f) in dBc/Hz.

    Between the given points the curve is interpolated; beyond them it follows
    1/f^2 above the flicker corner and 1/f^3 below it, from the nearest point.
    """
    offsets, levels = curve(params, "noise.ring_l_dbc_hz")
    corner = positive(params, "noise.ring_flicker_corner_hz")
    f = np.asarray(f, dtype=float)

    def shape(x):
        return -20 * np.log10(x) + 10 * np.log10(1 + corner / x)

    inside = log_interpolate(offsets, levels, f)
    below = levels[0] + shape(f) - shape(offsets[0])
    above = levels[-1] + shape(f) - shape(offsets[-1])
    return np.where(f < offsets[0], below, np.where(f > offsets[-1], above, inside))


def single_sided(l_dbc_hz):
    """S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc_hz) / 10)


# transfers to the output phase

def transfers(loop, params, f):
    """Squared magnitude from each source to the ring's phase."""
    gain = sampled_loop_gain(f, loop)
    closed = gain / (1 + gain)
    error = 1 / (1 + gain)
    s = 2j * np.pi * f

    # resistor noise reaches vctrl through the C1-C2 divider
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    kvco = loop.kvco_per_f * lock_frequency(params)
    vco = 2 * np.pi * kvco / s
    at_detector = np.abs(closed) ** 2
    return {"reference": np.abs(loop.ratio * closed) ** 2,
            "gm_pump": at_detector,
            **{name: at_detector for name in SAMPLING_SOURCES},
            "ring": np.abs(error) ** 2,
            "bias": np.abs(error) ** 2,
            "resistor": np.abs(divider * vco * error) ** 2,
            "switch": np.abs(vco * error) ** 2,
            "buffer": np.ones_like(f)}


def output_spectra(loop, params, f):
    """S_phi at the output (rad^2/Hz, single-sided) by source."""
    temperature = positive(params, "noise.temperature_k")
    transfer = transfers(loop, params, f)
    sources = {
        "reference": single_sided(log_interpolate(*curve(params, "noise.reference_l_dbc_hz"), f)),
        "gm_pump": single_sided(log_interpolate(*curve(params, "noise.detector_l_dbc_hz"), f)),
        "ring": single_sided(ring_free_running(params, f)),
        "resistor": np.full_like(f, 4 * BOLTZMANN * temperature * loop.r_ohm),
        "switch": np.full_like(f, 4 * BOLTZMANN * temperature * loop.r_switch_ohm),
        "buffer": single_sided(log_interpolate(*curve(params, "noise.buffer_l_dbc_hz"), f)),
    }

    # bias noise modulates the ring like its own, when the ring bench gives it apart
    if "bias_l_dbc_hz" in params.get("noise", {}):
        sources["bias"] = single_sided(log_interpolate(*curve(params, "noise.bias_l_dbc_hz"), f))

    # the sampling instant and kT/C, where the noise measurement gives them
    for name in SAMPLING_SOURCES:
        if f"{name}_l_dbc_hz" in params.get("noise", {}):
            sources[name] = single_sided(log_interpolate(*curve(params, f"noise.{name}_l_dbc_hz"),
                                                         f))
    spectra = {name: transfer[name] * sources[name] for name in sources}
    spectra["resistor"] = spectra["resistor"] + spectra.pop("switch")
    return spectra


def rms_jitter_s(f, s_phi, f_out):
    """Integrated jitter from a single-sided phase spectrum."""
    return math.sqrt(np.trapezoid(s_phi, f)) / (2 * math.pi * f_out)


def frequency_grid(band=BAND_HZ, points=2000):
    if not 0 < band[0] < band[1]:
        raise ModelInputError(f"integration band {band} must be positive and rising")
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def jitter(loop, params, band=BAND_HZ):
    """Integrated jitter in ps, total and by source, with the ring target at 1 MHz."""
    f = frequency_grid(band)
    f_out = lock_frequency(params)
    spectra = output_spectra(loop, params, f)
    by_source = {name: rms_jitter_s(f, s, f_out) * 1e12 for name, s in spectra.items()}
    total = rms_jitter_s(f, sum(spectra.values()), f_out) * 1e12

    # ring target: the level at 1 MHz that spends exactly the ring and bias share
    ring_now = float(ring_free_running(params, np.array([1e6]))[0])
    allowed = BUDGET_PS["ring"] ** 2 - by_source.get("bias", 0.0) ** 2
    if allowed <= 0:
        target = -math.inf
    else:
        target = ring_now + 10 * math.log10(allowed / by_source["ring"] ** 2)
    return {"jitter_ps": total, "by_source_ps": by_source, "ring_at_1mhz_dbc_hz": ring_now,
            "ring_target_at_1mhz_dbc_hz": target, "band_hz": tuple(band), "note": NOTE}


def plot_phase_noise(loop, params, path, title=None):
    """Output phase noise by source, with the free-running ring, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(3, math.log10(BAND_HZ[1]), 600)
    spectra = output_spectra(loop, params, f)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, s in spectra.items():
        axes.semilogx(f, 10 * np.log10(s / 2 + 1e-300), label=name)
    axes.semilogx(f, 10 * np.log10(sum(spectra.values()) / 2), "k", linewidth=2, label="total")
    axes.semilogx(f, ring_free_running(params, f), "k:", label="ring free-running")
    for edge in BAND_HZ:
        axes.axvline(edge, color="grey", linewidth=0.5)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    corner = params.get("corner", "")
    axes.set_title(title or f"Output phase noise, model estimate, {corner} ratio {loop.ratio}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path
