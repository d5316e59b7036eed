"""Loop bench placement and lock-point fit"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

T_REF = loop.T_REF


def source_rises(text):
    """Start times of the rising edges of a PWL point list written by reference_source."""
    values = text.split()
    times = np.array([float(v[:-1]) * 1e-9 for v in values[0::2]])
    levels = np.array([float(v) for v in values[1::2]])
    rises = [times[k - 1] for k in range(1, len(levels)) if levels[k - 1] == 0 and levels[k] > 0]
    return np.array(rises)


def test_reference_source_starts_edges_at_first_edge():
    print("reference source edges")
    rises = source_rises(loop.reference_source(47.3e-9, 120e-9, 1.8))
    assert np.allclose(np.diff(rises), T_REF)
    assert np.allclose(rises % T_REF, 7.3e-9, atol=1e-15)


def test_source_to_pin_delay_is_positive_for_a_late_pin():
    print("source to pin delay")
    pin = 3e-9 + 0.131e-9 + T_REF * np.arange(5)
    assert loop.source_to_pin_ps(pin, 3e-9) == pytest.approx(131.0, abs=0.01)
    assert loop.source_to_pin_ps(pin, 3e-9 + 2 * T_REF) == pytest.approx(131.0, abs=0.01)


def test_source_to_pin_delay_of_an_early_pin_is_negative():
    print("early pin")
    pin = 3e-9 - 0.05e-9 + T_REF * np.arange(5)
    assert loop.source_to_pin_ps(pin, 3e-9) == pytest.approx(-50.0, abs=0.01)


def test_source_to_pin_delay_without_edges_fails():
    print("no pin edges")
    with pytest.raises(loop.BenchError, match="no reference edge"):
        loop.source_to_pin_ps([], 0.0)


def test_lock_point_fit_in_both_orders():
    print("lock point fit")
    # 0.092 fC/ps through a zero at +30 ps
    points = [(-10.0, 0.092 * -40.0), (70.0, 0.092 * 40.0)]
    for ordered in (points, points[::-1]):
        gain, zero = loop.fit_lock_point(ordered)
        assert gain == pytest.approx(0.092)
        assert zero == pytest.approx(30.0)


def test_lock_point_fit_rejects_a_falling_charge():
    print("unstable crossing")
    gain, zero = loop.fit_lock_point([(-40.0, 4.0), (40.0, -4.0)])
    assert gain == pytest.approx(-0.1)
    assert zero is None


def test_lock_point_fit_rejects_coincident_points():
    print("coincident points")
    with pytest.raises(loop.BenchError, match="too close"):
        loop.fit_lock_point([(10.0, 1.0), (10.2, 2.0)])


def test_kit_cells_takes_only_what_the_netlist_lacks(tmp_path):
    print("kit cells")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    text = loop.kit_cells(("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"), netlist)
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text
    assert "sky130_fd_sc_hd__buf_1 " not in text


def test_kit_cells_fails_on_a_missing_cell(tmp_path):
    print("missing kit cell")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(loop.BenchError, match="nokit_cell"):
        loop.kit_cells(("nokit_cell",), netlist)


def test_next_vctrl_secant_on_a_straight_line():
    print("secant step")
    line = [(0.6, 500e6), (0.7, 550e6)]
    assert loop.next_vctrl(line, 600e6) == pytest.approx(0.8)
    assert loop.next_vctrl(line[::-1], 600e6) == pytest.approx(0.8)


def test_next_vctrl_bisects_when_the_secant_leaves_the_bracket():
    print("bracketed step")
    # a compressive curve: the last two points overshoot far past the bracket
    points = [(0.5, 300e6), (0.9, 420e6), (0.8, 415e6)]
    step = loop.next_vctrl(points, 400e6)
    assert 0.5 < step < 0.8
    assert step == pytest.approx(0.65)


def test_next_vctrl_fails_on_a_flat_frequency():
    print("flat frequency")
    with pytest.raises(loop.BenchError, match="does not move"):
        loop.next_vctrl([(0.5, 400e6), (0.6, 400e6)], 500e6)


def test_next_vctrl_keeps_a_secant_step_near_the_bracket_edge():
    print("step near the bracket edge")
    # steep curve: the root lies just above the last point, inside the bracket
    points = [(0.3, 229e6), (0.711, 486.7e6), (0.652, 399.92e6)]
    step = loop.next_vctrl(points, 400e6)
    assert 0.652 < step < 0.6521
