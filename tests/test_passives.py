"""Filter and hold passives"""

import math
from pathlib import Path

import numpy as np
import pytest

from pll import blocks, detector, passives
from pll.passives import PassivesError

CASES = Path(__file__).resolve().parent / "cases" / "passives"
FREQUENCY = np.logspace(3, 8, 51)
KNOWN = {"r_ohm": 4100.0, "c1_f": 112e-12, "c2_f": 4.6e-12}


def ideal_simulator(tmp_path, netlist_text=None):
    netlist = tmp_path / "filter.spice"
    netlist.write_text(netlist_text or (CASES / "filter_ideal.spice").read_text())
    return blocks.Simulator(tmp_path / "runs", CASES / "header.spice", netlist, 1.8)


# fit

def test_fit_recovers_a_known_network():
    print("fit of a synthetic R, C1 and C2")
    admittance = passives.filter_admittance(FREQUENCY, **KNOWN)
    values = passives.fit_filter(FREQUENCY, admittance)
    for key, number in KNOWN.items():
        assert values[key] == pytest.approx(number, rel=1e-6)
    assert values["misfit"] < 1e-6


def test_fit_tells_each_part_from_its_double():
    print("fit of networks with one part doubled")
    for key in KNOWN:
        doubled = dict(KNOWN, **{key: 2 * KNOWN[key]})
        values = passives.fit_filter(FREQUENCY, passives.filter_admittance(FREQUENCY, **doubled))
        assert values[key] == pytest.approx(2 * KNOWN[key], rel=1e-6)
        others = [name for name in KNOWN if name != key]
        assert [values[name] for name in others] == pytest.approx([KNOWN[name] for name in others],
                                                                   rel=1e-6)


def test_fit_rejects_a_network_of_another_shape():
    print("fit of a resistor beside a capacitor")
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(PassivesError, match="misses|does not fit|not positive"):
        passives.fit_filter(FREQUENCY, 1 / 3e3 + s * 5e-12 + 1 / (1e3 + 1 / (s * 1e-12)))
    with pytest.raises(PassivesError, match="not finite"):
        passives.fit_filter(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1j * FREQUENCY))
    with pytest.raises(PassivesError, match="four points"):
        passives.fit_filter(FREQUENCY[:3], passives.filter_admittance(FREQUENCY[:3], **KNOWN))


def test_check_against_text_catches_a_factor_of_two():
    print("simulated against netlist text")
    passives.check_against_text(KNOWN, dict(KNOWN, r_ohm=KNOWN["r_ohm"] * 1.18))
    for key in KNOWN:
        with pytest.raises(PassivesError, match="times the netlist text"):
            passives.check_against_text(dict(KNOWN, **{key: 2 * KNOWN[key]}), KNOWN)
        with pytest.raises(PassivesError, match="times the netlist text"):
            passives.check_against_text(dict(KNOWN, **{key: KNOWN[key] / 2}), KNOWN)


def test_capacitance_of_a_capacitor_only():
    print("hold capacitance from an admittance")
    s = 2j * math.pi * FREQUENCY
    assert passives.capacitance_at(FREQUENCY, s * 130e-15) == pytest.approx(130e-15, rel=1e-9)
    with pytest.raises(PassivesError, match="not a capacitor"):
        passives.capacitance_at(FREQUENCY, s * 130e-15 + 1e-5)
    with pytest.raises(PassivesError, match="not capacitive"):
        passives.capacitance_at(FREQUENCY, -s * 130e-15)
    with pytest.raises(PassivesError, match="outside the sweep"):
        passives.capacitance_at(FREQUENCY, s * 130e-15, at_hz=1e9)


# records

def test_missing_or_garbled_admittance_fails(tmp_path):
    print("admittance records that must fail")
    with pytest.raises(PassivesError, match="not found"):
        passives.read_admittance(tmp_path / "none.txt")
    with pytest.raises(PassivesError, match="unreadable"):
        passives.read_admittance(CASES / "garbled.txt")
    with pytest.raises(PassivesError, match="columns"):
        passives.read_admittance(CASES / "one_part.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("frequency real(admittance) imag(admittance)\n"
                         "1e4 1e-9 2e-6\n1e3 1e-9 2e-6\n1e5 1e-9 2e-6\n")
    with pytest.raises(PassivesError, match="rising"):
        passives.read_admittance(backwards)


# simulated filter

def test_simulated_ideal_filter_gives_its_values(tmp_path):
    print("ngspice run of an ideal filter")
    sim = ideal_simulator(tmp_path)
    values = blocks.filter_values(sim, 0.8)
    nominal = detector.filter_values(sim.netlist_text)
    assert values["r_ohm"] == pytest.approx(detector.poly_resistance(2, 20), rel=1e-4)
    assert values["r_ohm"] == pytest.approx(nominal["r_ohm"], rel=1e-4)
    assert values["c1_f"] == pytest.approx(20e-12, rel=1e-4)
    assert values["c2_f"] == pytest.approx(0.8e-12, rel=1e-4)
    assert passives.figures(values) == pytest.approx(
        {"filter_r_ohm": values["r_ohm"], "filter_c1_pf": 20.0, "filter_c2_pf": 0.8}, rel=1e-4)


def test_simulated_filter_off_its_text_by_two_fails(tmp_path):
    print("ngspice run of a filter whose capacitors simulate at half their text")
    text = (CASES / "filter_ideal.spice").read_text().replace("{2e-15*w*l}", "{1e-15*w*l}")
    with pytest.raises(blocks.SimulationError, match="C1 is 0.5 times"):
        blocks.filter_values(ideal_simulator(tmp_path, text))


def test_filter_without_its_parts_fails(tmp_path):
    print("filter netlist without its resistor")
    text = (CASES / "filter_ideal.spice").read_text().replace("XRz vc1 vf", "* XRz vc1 vf")
    with pytest.raises(blocks.SimulationError, match="filter: 0 resistors join"):
        blocks.filter_values(ideal_simulator(tmp_path, text))


def test_filter_with_its_resistor_shorted_fails(tmp_path):
    print("filter netlist with both resistor ends on one node")
    text = (CASES / "filter_ideal.spice").read_text().replace("XRz vc1 vf", "XRz vc1 vc1")
    with pytest.raises(blocks.SimulationError, match="does not fit"):
        blocks.filter_values(ideal_simulator(tmp_path, text))
