"""Supply power by block"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import blocks  # noqa: E402

CORE = ROOT / "spice" / "pll_core.sp"
POWER_DECK = ROOT / "benches" / "power.sp"
WINDOW = "from=205n to=305n"
TAPS = "taps"


def log(text):
    print(f"[power by block] {text}", file=sys.stderr, flush=True)


def split_core(text):
    """The core subcircuit as pll_core_split, each block on its own supply branch.

    ngspice adds .probe's sources only to top-level instances, so the split is made on a copy
    written at run time from the core file, with a 0 V source in each block's supply.
    Returns the subcircuit text and the branch names in the order of the core.
    """
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    starts = [i for i, line in enumerate(lines)
              if line.split()[:2] == [".subckt", "pll_core"]]
    if len(starts) != 1:
        raise blocks.SimulationError("the core file has no single pll_core subcircuit")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == [".ends"]]
    if not ends:
        raise blocks.SimulationError("the pll_core subcircuit has no .ends")
    header, body = lines[start].split(), lines[start + 1:ends[0]]
    if "vdd" not in header[2:]:
        raise blocks.SimulationError("the pll_core subcircuit has no vdd port")

    # move each instance's supply pin to its own branch
    branches, out = [], []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            out.append(line)
            continue
        if len(words) < 3 or words[1].lower() != "vdd":
            raise blocks.SimulationError(f"core instance without vdd as its first port: {line}")
        name = TAPS if words[-1] == "tap_receiver" else words[0][1:]
        if name not in branches:
            branches.append(name)
        out.append(" ".join([words[0], f"vdd_{name}", *words[2:]]))
    if not branches:
        raise blocks.SimulationError("the pll_core subcircuit has no instances")
    sources = [f"vp_{name} vdd vdd_{name} 0" for name in branches]
    subckt = [" ".join([".subckt", "pll_core_split", *header[2:]]), *sources, *out,
              ".ends pll_core_split"]
    return "\n".join(subckt), branches


def power_body(text):
    """The power bench's circuit with its core on split supplies, without analysis or measures."""
    joined = re.sub(r"\n\+", " ", text)
    kept, cores = [], 0
    for line in joined.splitlines()[1:]:
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".options", ".tran", ".meas", ".end"):
            continue
        if words[:1] == ["x1"] and words[-1] == "pll_core":
            line = " ".join([*words[:-1], "pll_core_split"])
            cores += 1
        kept.append(line)
    if cores != 1:
        raise blocks.SimulationError("the power bench has no single x1 pll_core instance")
    return "\n".join(kept)


def measures(branches, vdd):
    lines = [f"meas tran core_current avg i(vdd) {WINDOW}",
             f"let power_mw = -core_current*{vdd}*1000",
             "print power_mw"]
    for name in branches:
        lines += [f"meas tran current_{name} avg i(v.x1.vp_{name}) {WINDOW}",
                  f"let power_{name}_mw = current_{name}*{vdd}*1000",
                  f"print power_{name}_mw"]
    total = "+".join(f"current_{name}" for name in branches)
    lines += [f"let power_blocks_mw = ({total})*{vdd}*1000", "print power_blocks_mw",
              "let power_blocks_diff_mw = power_blocks_mw-power_mw", "print power_blocks_diff_mw"]
    return lines


def main():
    try:
        sim = blocks.simulator_from_environment()
        core, branches = split_core(CORE.read_text())
        body = "\n".join([f".include {CORE}", core, power_body(POWER_DECK.read_text())])
        log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {len(branches)} supply branches")

        # run the power bench's window with the split core
        control = ["tran 33p 305n 0 33p", *measures(branches, sim.vdd)]
        folder = sim.run("power_blocks", body, control)
        figures = blocks.printed_figures((folder / "power_blocks.log").read_text())
        wanted = ["power_mw", *[f"power_{name}_mw" for name in branches],
                  "power_blocks_mw", "power_blocks_diff_mw"]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise blocks.SimulationError(f"no figure for {', '.join(missing)}")
    except (OSError, blocks.SimulationError) as error:
        log(f"failed: {error}")
        return 1

    for name in wanted:
        print(f"{name} = {figures[name]:.6g}")
    print(f"cpu_s = {sim.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
