"""Filter and hold passives at the corner"""

import math
import sys
from pathlib import Path

import numpy as np

from pll import detector

FILTER_SWEEP = "dec 10 1k 100meg"
FIT_TOLERANCE = 0.01
HOLD_AT_HZ = 1e6
NOMINAL_SPREAD = 1.5


class PassivesError(ValueError):
    """A record or run that cannot give the passive values asked of it."""


def log(text):
    print(f"[passives] {text}", file=sys.stderr, flush=True)


# Admittance records

def read_admittance(path):
    """Frequency and complex admittance from a wrdata file of real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise PassivesError(f"{path}: admittance file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise PassivesError(f"{path}: admittance file holds fewer than three points")
    header = lines[0].split()
    if len(header) != 3 or header[0] != "frequency":
        raise PassivesError(f"{path}: columns {' '.join(header)} are not frequency, real, imaginary")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PassivesError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise PassivesError(f"{path}: rows do not match the header or hold bad numbers")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise PassivesError(f"{path}: frequency is not positive and rising")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Series R and C1 with C2 across

def filter_admittance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(frequency, admittance, tolerance=FIT_TOLERANCE):
    """R, C1 and C2 of R in series with C1, C2 across both, from the admittance.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2 and
    R C1 C2, so those three are solved by least squares with every point
    weighted by 1 / |Y|. The fit fails when the network misses a point by
    more than tolerance of |Y|.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.size != admittance.size or frequency.size < 4:
        raise PassivesError("the fit needs at least four points of frequency and admittance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise PassivesError("the admittance holds a value that is not finite")
    if np.any(np.abs(admittance) == 0):
        raise PassivesError("the admittance is zero at some frequency")

    # scale each unknown to order one before solving
    s = 2j * math.pi * frequency
    weight = 1 / np.abs(admittance)
    columns = np.column_stack((-s * admittance, s, s ** 2)) * weight[:, None]
    scale = 1 / np.max(np.abs(columns), axis=0)
    columns = columns * scale
    target = admittance * weight
    matrix = np.vstack((columns.real, columns.imag))
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate((target.real, target.imag)), rcond=None)
    time_constant, total, product = solution * scale

    if time_constant <= 0 or total <= 0 or product <= 0:
        raise PassivesError("the admittance does not fit a series R and C1 with C2 across")
    c2 = product / time_constant
    c1 = total - c2
    if c1 <= 0:
        raise PassivesError("the fitted C1 is not positive")
    r = time_constant / c1
    misfit = float(np.max(np.abs(filter_admittance(frequency, r, c1, c2) - admittance)
                          * weight))
    if misfit > tolerance:
        raise PassivesError(f"the fitted network misses the admittance by {misfit * 100:.2f} %, "
                            f"more than {tolerance * 100:.2f} %")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "misfit": misfit}


def check_against_text(values, nominal, spread=NOMINAL_SPREAD):
    """Fail when a simulated value lies more than a factor spread from the netlist text's.

    The corners move R and C by less than a fifth, so a larger step means a
    device the simulator read otherwise than the text (a multiplier dropped,
    say).
    """
    for key, label in (("r_ohm", "R"), ("c1_f", "C1"), ("c2_f", "C2")):
        ratio = values[key] / nominal[key]
        if not 1 / spread <= ratio <= spread:
            raise PassivesError(f"the simulated {label} is {ratio:.3g} times the netlist text's")


def capacitance_at(frequency, admittance, at_hz=HOLD_AT_HZ):
    """Capacitance (F) of an admittance that is a capacitor, read at one frequency."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise PassivesError(f"{at_hz:g} Hz lies outside the sweep")
    susceptance = float(np.interp(at_hz, frequency, admittance.imag))
    conductance = float(np.interp(at_hz, frequency, admittance.real))
    if susceptance <= 0:
        raise PassivesError("the node's susceptance is not capacitive")
    if abs(conductance) > 0.1 * susceptance:
        raise PassivesError(f"the node's conductance is {abs(conductance) / susceptance:.2f} of its "
                            "susceptance, so it is not a capacitor")
    return susceptance / (2 * math.pi * at_hz)


# Corner runs

def measure_filter(sim, vctrl=None, name="filter"):
    """R, C1 and C2 of the filter block at the simulator's corner.

    The hold switch is opened and vctrl held, so a test source on the C2
    node sees the resistor and both capacitors with their wiring and the
    open switch's own capacitance.
    """
    vdd = sim.vdd
    vctrl = vdd / 2 if vctrl is None else float(vctrl)
    try:
        nominal = detector.filter_values(sim.netlist_text, name=name)
    except detector.DetectorError as error:
        raise PassivesError(f"filter: {error}") from None
    body = "\n".join([
        "* filter with the hold switch open and a test source on its C2 node",
        f"vdd vdd 0 {vdd}", "vss vss 0 0",
        f"vc1_hold c1_hold 0 {vdd}", "vpreset preset 0 0",
        f"vctrl vctrl 0 {vctrl:.6f}",
        sim.instance(name, "filter", hold="c1_hold"),
        f"vtest xfilter.{nominal['nodes'][0]} 0 dc {vctrl:.6f} ac 1"])
    control = [f"ac {FILTER_SWEEP}", "let admittance = -i(vtest)",
               "wrdata filter_ac.txt real(admittance) imag(admittance)"]
    folder = sim.run("passives", body, control)
    frequency, admittance = read_admittance(Path(folder) / "filter_ac.txt")
    values = fit_filter(frequency, admittance)
    check_against_text(values, nominal)
    log(f"filter: R {values['r_ohm']:.1f} ohm, C1 {values['c1_f'] * 1e12:.2f} pF, "
        f"C2 {values['c2_f'] * 1e12:.3f} pF at {vctrl:.3f} V, fit within "
        f"{values['misfit'] * 100:.3f} %")
    return values


def measure_hold(sim, name="sampler"):
    """Capacitance of the sampler's holdp node with its switches open."""
    vdd = sim.vdd
    body = "\n".join([
        "* sampler enabled with its switches open, a test source on holdp",
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}",
        "vinp inp 0 0", f"vinn inn 0 {vdd}", "vsamp samp 0 0", f"vsampb sampb 0 {vdd}",
        f"vholdn holdn 0 {vdd / 2:.4f}",
        sim.instance(name, "sampler"),
        f"vtest holdp 0 dc {vdd / 2:.4f} ac 1"])
    control = ["ac dec 5 100k 10meg", "let admittance = -i(vtest)",
               "wrdata hold_ac.txt real(admittance) imag(admittance)"]
    folder = sim.run("hold", body, control)
    frequency, admittance = read_admittance(Path(folder) / "hold_ac.txt")
    capacitance = capacitance_at(frequency, admittance)
    log(f"sampler: hold capacitance {capacitance * 1e15:.1f} fF on holdp")
    return capacitance


def figures(values):
    """The filter's values as printed figures."""
    return {"filter_r_ohm": values["r_ohm"], "filter_c1_pf": values["c1_f"] * 1e12,
            "filter_c2_pf": values["c2_f"] * 1e12}
