# Finger merging of the extracted ring

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

FINGERS = [
    "* two fingers written each way round, and one other device\n",
    "X0 out in src vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15\n",
    "X1 src in out vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=1.5 as=0.75 ps=4.5 w=2 l=0.15\n",
    "X2 out in2 src vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15\n",
    "C0 out vss 1.5f\n",
]


def test_parallel_fingers_become_one_device():
    merged = merge_fingers.merge(FINGERS)
    devices = [line.split() for line in merged if line.startswith("X")]
    assert len(devices) == 2
    first = devices[0]
    params = dict(item.split("=") for item in first[6:])
    # terminals sorted: out before src
    assert first[1:5] == ["out", "in", "src", "vss"]
    assert params["nf"] == "2"
    assert float(params["w"]) == pytest.approx(4.0)
    assert float(params["ad"]) == pytest.approx(0.5 + 0.75)
    assert float(params["as"]) == pytest.approx(1.0 + 0.25)
    assert float(params["pd"]) == pytest.approx(3 + 4.5)
    assert float(params["ps"]) == pytest.approx(6 + 1.5)
    assert merged[-1] == "C0 out vss 1.5f\n"


def test_device_without_junctions_is_refused():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"])
