"""Ring deck loads and start"""

from pathlib import Path

import pytest

from pll import blocks

CASES = Path(__file__).resolve().parent / "cases" / "ring"


@pytest.fixture
def sim(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return blocks.Simulator(tmp_path / "runs", header, CASES / "cells.spice", 1.8)


def receivers(lines):
    return {tap: sum(line.split()[3] == tap for line in lines if line.startswith("xrx_"))
            for tap in blocks.RING_TAPS}


def inputs_on(lines, tap):
    """Instances other than receivers with a port on the tap."""
    return sorted(line.split()[-1] for line in lines
                  if line[:1] == "x" and not line.startswith("xrx_") and tap in line.split()[1:-1])


def test_loaded_deck_puts_the_core_stages_on_every_tap(sim):
    print("ring deck loaded as the core: sampler, buffer and a dummy on ph0; lock detector, "
          "divider and buffer on ph90; three dummies on ph45")
    lines = blocks.ring_deck(sim, 3, 0.8)
    count = receivers(lines)
    assert count == {"ph0": 1, "ph45": 3, "ph90": 0, "ph135": 3, "ph180": 1, "ph225": 3,
                     "ph270": 0, "ph315": 3}
    assert inputs_on(lines, "ph0") == ["outbuf", "ring", "sampler"]
    assert inputs_on(lines, "ph270") == ["divider", "lockdet", "outbuf", "ring"]
    assert any(line.startswith("xcmdload clk_cmd") for line in lines)


def test_light_deck_stands_receivers_in_for_the_detector_blocks(sim):
    print("ring deck without the detector blocks: a receiver each for the sampler and lock detector")
    lines = blocks.ring_deck(sim, 3, 0.8, loaded=False)
    count = receivers(lines)
    assert count["ph0"] == 2 and count["ph90"] == 1 and count["ph45"] == 3
    assert inputs_on(lines, "ph90") == ["divider", "outbuf", "ring"]


def test_deck_without_the_buffers_falls_back_to_receivers(tmp_path):
    print("a netlist without the clock buffer and divider gets three receivers a tap")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(line for line in (CASES / "cells.spice").read_text().splitlines()
                               if "outbuf" not in line and "divider" not in line) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    sim = blocks.Simulator(tmp_path / "runs", header, cells, 1.8)
    count = receivers(blocks.ring_deck(sim, 3, 0.8, loaded=False))
    assert set(count.values()) == {3}


def test_ring_started_near_balance(sim):
    print("ring enabled throughout, ph0 and ph180 set 50 mV either side of mid-supply")
    lines = blocks.ring_core(sim, 3, enable_at=None)
    assert "vring_en ring_en 0 1.8" in lines
    assert ".ic v(ph0)=0.9500 v(ph180)=0.8500" in lines
    edge = blocks.ring_core(sim, 3)
    assert not any(line.startswith(".ic") for line in edge)
    assert any(line.startswith("vring_en ring_en 0 PWL(") for line in edge)
