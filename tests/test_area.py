"""Block area estimate tests"""

from pathlib import Path

import pytest

from pll.area import AreaError, FACTORS, block_area, device_area, estimate, main, read_devices, read_lef

CASES = Path(__file__).parent / "cases" / "area"
TINY = CASES / "tiny.spice"
LEF = CASES / "tiny.lef"


def devices():
    return {instance: (kind, model, parameters) for instance, kind, model, parameters in read_devices(TINY, "tiny")}


def area(instance):
    kind, model, parameters = devices()[instance]
    return device_area(kind, model, parameters, read_lef(LEF))


# one known answer for each kind

def test_mos_takes_gate_and_given_junctions():
    # gate 2 x 0.5, drain one strip and source two strips of 1 x 0.29
    assert area("XMn") == pytest.approx(1.0 + 0.29 + 0.58, rel=1e-6)


def test_mos_without_junctions_takes_diffusion_each_side():
    assert area("XMp") == pytest.approx(3 * 1 * (0.15 + 2 * 0.29), rel=1e-6)


def test_resistor_takes_body_and_heads():
    assert area("XR") == pytest.approx(0.35 * (10 + 2 * 1.985), rel=1e-6)


def test_mim_takes_plate_and_spacing():
    assert area("XC") == pytest.approx(2 * (10 + 1.2) ** 2, rel=1e-6)


def test_kit_cell_takes_lef_size():
    assert area("x1") == pytest.approx(1.38 * 2.72, rel=1e-6)


def test_block_sums_kinds_and_applies_factors():
    areas, counts = block_area(TINY, "tiny", read_lef(LEF))
    assert counts == {"mos": 2, "res": 1, "mim": 1, "cell": 1}
    assert areas["mos"] == pytest.approx(1.87 + 2.19, rel=1e-6)
    expected = sum(FACTORS[kind][0] * value for kind, value in
                   {"mos": 4.06, "res": 4.8895, "mim": 250.88, "cell": 3.7536}.items())
    assert estimate(areas) == pytest.approx(expected, rel=1e-6)


def test_main_prints_estimate_not_layout(capsys, tmp_path):
    assert main(["tiny", "--netlists", str(CASES), "--lef", str(LEF), "--out", str(tmp_path / "area.txt")]) == 0
    printed = capsys.readouterr().out
    assert "estimate from devices, not a layout" in printed
    assert (tmp_path / "area.txt").read_text().strip() == printed.strip()


# files that must fail

def test_missing_netlist_fails(capsys):
    with pytest.raises(AreaError, match="not found"):
        block_area(CASES / "absent.spice", "absent")
    assert main(["absent", "--netlists", str(CASES)]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_netlist_fails():
    with pytest.raises(AreaError, match="no L"):
        block_area(CASES / "garbled.spice", "garbled")


def test_unknown_device_fails():
    with pytest.raises(AreaError, match="does not know"):
        block_area(CASES / "unknown.spice", "unknown")


def test_wrong_subcircuit_fails():
    with pytest.raises(AreaError, match="no .subckt"):
        block_area(TINY, "other")


def test_cell_missing_from_lef_fails():
    with pytest.raises(AreaError, match="no size in the LEF"):
        block_area(TINY, "tiny", {})
