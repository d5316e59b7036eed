"""Supply split of the power-by-block bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import power_blocks  # noqa: E402
from pll.blocks import SimulationError  # noqa: E402

CORE = """* core
.subckt pll_core vdd vss ref out
xa vdd vss ref mid alpha
xb vdd vss mid
+ out beta
xt1 vdd vss out t1 tap_receiver
xt2 vdd vss mid t2 tap_receiver
.ends
.subckt tap_receiver vdd vss in out
.ends
"""

DECK = """* power
.include $ROOT/spice/pll_core.sp
vdd vdd 0 {vdd}
x1 vdd vss ref out pll_core
.tran 1p 1n
.meas tran core_current avg i(vdd)
.end
"""


def test_split_core_gives_each_block_its_branch():
    print("splitting a two-block core with two tap receivers")
    text, branches = power_blocks.split_core(CORE)
    assert branches == ["a", "b", "taps"]
    lines = text.splitlines()
    assert lines[0] == ".subckt pll_core_split vdd vss ref out"
    assert "vp_a vdd vdd_a 0" in lines and "vp_taps vdd vdd_taps 0" in lines
    assert "xa vdd_a vss ref mid alpha" in lines
    assert "xb vdd_b vss mid out beta" in lines
    assert "xt2 vdd_taps vss mid t2 tap_receiver" in lines
    assert lines[-1] == ".ends pll_core_split"


def test_power_body_keeps_the_circuit_and_renames_the_core():
    print("reading the power deck's circuit")
    body = power_blocks.power_body(DECK).splitlines()
    assert "x1 vdd vss ref out pll_core_split" in body
    assert "vdd vdd 0 {vdd}" in body
    assert not any(line.startswith((".tran", ".meas", ".include", ".end")) for line in body)


def test_measures_sum_every_branch():
    print("summing the branch currents")
    lines = power_blocks.measures(["a", "b"], 1.8)
    assert "let power_blocks_mw = (current_a+current_b)*1.8*1000" in lines
    assert "meas tran current_b avg i(v.x1.vp_b) from=205n to=305n" in lines


@pytest.mark.parametrize("text", [
    "",
    "* no core here\n.subckt other vdd vss\n.ends\n",
    ".subckt pll_core vdd vss\nxa vss vdd alpha\n.ends\n",
    ".subckt pll_core vss gnd\nxa vss gnd alpha\n.ends\n",
    ".subckt pll_core vdd vss\nxa vdd vss alpha\n",
])
def test_garbled_core_fails(text):
    print("a core without a clean supply split must fail")
    with pytest.raises(SimulationError):
        power_blocks.split_core(text)


def test_deck_without_core_fails():
    print("a power deck without its core must fail")
    with pytest.raises(SimulationError):
        power_blocks.power_body(DECK.replace("pll_core\n", "other\n"))
