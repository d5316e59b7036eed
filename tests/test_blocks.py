"""Block deck tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from pll import blocks
from pll.blocks import SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

NETLIST = """* cells
.subckt ring vdd vss vbn vbp en band0 band1 band2 ph0 ph45 ph90 ph135 ph180 ph225 ph270 ph315
.ends
.subckt gmpump vdd vss en ibias gain0 gain1 gain2 holdp holdn
+ pulse vctrl
.ends
"""

LIBRARY = """* kit
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
xa X A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


@pytest.fixture
def simulator(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    return blocks.Simulator(tmp_path / "runs", header, netlist, 1.8)


def test_ports_follow_the_subcircuit_line(simulator):
    assert blocks.subckt_ports(NETLIST, "gmpump")[-3:] == ["holdn", "pulse", "vctrl"]
    assert blocks.subckt_ports(NETLIST, "lockdet") is None
    line = simulator.instance("gmpump", "pump", en="sspd_en")
    assert line == ("xpump vdd vss sspd_en ibias gain0 gain1 gain2 holdp holdn pulse vctrl "
                    "gmpump")
    with pytest.raises(SimulationError, match="lockdet is not in"):
        simulator.instance("lockdet", "lockdet")


def test_simulator_needs_its_files(tmp_path):
    with pytest.raises(SimulationError, match="header"):
        blocks.Simulator(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", 1.8)


def test_kit_cells_copies_only_what_is_used(tmp_path):
    library = tmp_path / "kit.spice"
    library.write_text(LIBRARY)
    text = blocks.kit_cells(["xrefbuf a vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"], library)
    assert ".subckt sky130_fd_sc_hd__buf_2" in text and "inv_1" not in text
    assert blocks.kit_cells(["r1 a b 1k"], library) == ""
    with pytest.raises(SimulationError, match="clkbuf_4"):
        blocks.kit_cells(["x1 a b sky130_fd_sc_hd__clkbuf_4"], library)


def test_check_log_finds_failures():
    blocks.check_log("Note: all fine\nWarning: something mild\n", "deck")
    with pytest.raises(SimulationError, match="Timestep too small"):
        blocks.check_log("doAnalyses: TRAN:  Timestep too small\n", "deck")
    with pytest.raises(SimulationError, match="unknown subckt"):
        blocks.check_log("Error: unknown subckt: x1 a b lockdet\n", "deck")


def test_reference_source_edges():
    rises = np.array([10e-9, 30.05e-9])
    text = blocks.reference_source(rises, 50e-9, 1.8)
    points = [word for word in text.split()]
    times = [float(word.rstrip("n")) for word in points[0::2]]
    levels = [float(word) for word in points[1::2]]
    assert times[:5] == pytest.approx([0, 10, 10.1, 20, 20.1])
    assert levels[:5] == [0, 0, 1.8, 1.8, 0]
    assert times[5:7] == pytest.approx([30.05, 30.15])
    with pytest.raises(SimulationError, match="closer"):
        blocks.reference_source([10e-9, 15e-9], 50e-9, 1.8)
    with pytest.raises(SimulationError, match="missing"):
        blocks.reference_source([], 50e-9, 1.8)


def test_tap_loads_make_three_a_tap():
    lines = blocks.tap_loads(["ph0", "ph180", "ph0"])
    count = {tap: sum(line.split()[3] == tap for line in lines if line.startswith("xrx_"))
             for tap in blocks.RING_TAPS}
    assert count["ph0"] == 1 and count["ph180"] == 2 and count["ph90"] == 3


def test_offsets_carry_on_along_their_trend():
    assert blocks.extended([1.0, 3.0, 4.0], 5) == pytest.approx([1, 3, 4, 5, 6])
    assert blocks.extended([1.0, 3.0, 4.0], 2) == pytest.approx([1, 3])


def test_reference_for_lags_places_the_pin_edges():
    period = 1 / 600e6
    lock = {"edges": 2e-9 + np.arange(40) * period, "frequency": 600e6}
    rises = blocks.reference_for_lags(lock, 10e-9, [0.0, 50e-12, -50e-12], ref_delay=60e-12)
    ring = lock["edges"][0] + np.round((rises + 60e-12 - lock["edges"][0]) / period) * period
    assert ring - (rises + 60e-12) == pytest.approx([0.0, 50e-12, -50e-12], abs=1e-15)
    assert np.diff(rises) == pytest.approx([20e-9 - 50e-12, 20e-9 + 100e-12], abs=period)


def test_environment_must_be_complete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        blocks.simulator_from_environment()


def test_bench_ratio_must_be_8_or_12(monkeypatch):
    import detector as bench

    monkeypatch.setenv("SIGNOFF_RATIO", "10")
    with pytest.raises(SimulationError, match="8 or 12"):
        bench.ratio_from_environment()
    monkeypatch.setenv("SIGNOFF_RATIO", "twelve")
    with pytest.raises(SimulationError, match="not a number"):
        bench.ratio_from_environment()
    monkeypatch.setenv("SIGNOFF_RATIO", "12")
    assert bench.ratio_from_environment() == 12


def test_bench_exits_nonzero_without_a_netlist(monkeypatch, tmp_path, capsys):
    import detector as bench

    monkeypatch.setenv("SIGNOFF_RATIO", "12")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not found" in captured.err


def test_failed_ngspice_run_raises(simulator, monkeypatch):
    class Failed:
        returncode = 1
        stdout = ""
        stderr = "Error: no such file"

    monkeypatch.setattr(blocks.subprocess, "run", lambda *args, **kwargs: Failed())
    with pytest.raises(SimulationError, match="ngspice failed"):
        simulator.run("broken", "r1 a 0 1k", ["op"])


# FLL pump currents

CODED_PUMP = ".subckt fllpump vdd vss en fcode0 fcode1 up dn nudge vctrl\n.ends\n"
FIXED_PUMP = ".subckt fllpump vdd vss en up dn nudge vctrl\n.ends\n"


def pump_simulator(tmp_path, monkeypatch, text, printed):
    """A simulator on a pump netlist whose ngspice run prints the given figures."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "pump.spice"
    netlist.write_text(text)
    sim = blocks.Simulator(tmp_path / "runs", header, netlist, 1.8)
    decks = []

    def run(name, body, control):
        decks.append((body, control))
        folder = sim.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(
            "\n".join(f"{figure} = {number:e}" for figure, number in printed.items()) + "\n")
        return folder

    monkeypatch.setattr(sim, "run", run)
    return sim, decks


def test_coded_pump_is_read_at_every_code(tmp_path, monkeypatch):
    print("codes 0 to 3 at 24, 36, 54 and 78 uA, down 2 % above up")
    printed = {f"up{code}_a": up for code, up in enumerate((24e-6, 36e-6, 54e-6, 78e-6))}
    printed.update({f"dn{code}_a": 1.02 * printed[f"up{code}_a"] for code in range(4)})
    printed["nudge_a"] = 150e-9
    sim, decks = pump_simulator(tmp_path, monkeypatch, CODED_PUMP, printed)
    inputs = blocks.fll_pump_inputs(sim, 0.85, fcode=3)
    assert inputs["icp_codes_a"] == pytest.approx([1.01 * x for x in (24e-6, 36e-6, 54e-6, 78e-6)])
    assert inputs["icp_a"] == pytest.approx(1.01 * 78e-6) and inputs["fcode"] == 3
    body, control = decks[0]
    assert "vfcode0 fcode0 0 0" in body and "vfcode1 fcode1 0 0" in body
    assert "xfllpump vdd vss fll_en fcode0 fcode1 up dn nudge vctrl fllpump" in body
    assert "alter vfcode0 dc = 1.8" in control and "alter vfcode1 dc = 1.8" in control
    assert blocks.fll_pump_inputs(sim, 0.85)["icp_a"] == pytest.approx(1.01 * 24e-6)


def test_pump_without_a_code_stands_for_every_code(tmp_path, monkeypatch):
    printed = {"up0_a": 95e-6, "dn0_a": 93e-6, "nudge_a": 150e-9}
    sim, decks = pump_simulator(tmp_path, monkeypatch, FIXED_PUMP, printed)
    inputs = blocks.fll_pump_inputs(sim, 0.85, fcode=2)
    assert inputs["icp_codes_a"] == pytest.approx([94e-6] * 4)
    body, control = decks[0]
    assert "fcode" not in body and not any("fcode" in line for line in control)


def test_pump_currents_of_the_wrong_sign_or_missing_fail(tmp_path, monkeypatch):
    printed = {f"up{code}_a": 30e-6 for code in range(4)}
    printed.update({f"dn{code}_a": 30e-6 for code in range(4)})
    printed.update(nudge_a=150e-9, dn2_a=-30e-6)
    sim, _ = pump_simulator(tmp_path / "sign", monkeypatch, CODED_PUMP, printed)
    with pytest.raises(SimulationError, match="dn2_a is .* the wrong sign"):
        blocks.fll_pump_currents(sim, 0.85)
    del printed["up3_a"]
    sim, _ = pump_simulator(tmp_path / "missing", monkeypatch, CODED_PUMP, printed)
    with pytest.raises(SimulationError, match="up3_a not printed"):
        blocks.fll_pump_currents(sim, 0.85)
    with pytest.raises(SimulationError, match="0 to 3"):
        blocks.fll_pump_inputs(sim, 0.85, fcode=4)
