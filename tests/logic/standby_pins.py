"""Pins of the control logic through two standby cycles, recorded for tests/test_standby.py"""

import json
import os
from pathlib import Path

import cocotb

from harness import CONTROLS, CTRL, ENABLE, RATIO12, STANDBY, Loop, load_parameter_sets

HOLD_PERIODS = 30
AFTER_PERIODS = 40
LOCK_LIMIT_PERIODS = 4000


class Recorder:
    """Every period's pins and the quad flag of its sample."""

    def __init__(self, loop):
        self.rows = []
        loop.watchers.append(self)

    def __call__(self, loop, controls, out):
        self.rows.append({"pins": {name: int(controls[name]) for name in CONTROLS},
                          "quad": int(out["quad"])})


@cocotb.test()
async def standby_pin_record(dut):
    loop = Loop(dut, "tt_1v80_27C", load_parameter_sets(), name="standby_pins")
    await loop.start()
    loop.write(CTRL, ENABLE | RATIO12)
    if await loop.run_until(lambda lp: lp.locked, LOCK_LIMIT_PERIODS, "lock flagged") is None:
        raise AssertionError("the logic did not lock on the plant")
    await loop.run(50)

    # one cycle from the plant's own restart, one half a ring period off (quad wrong)
    detector = loop.plant.detector[12]
    cycles = {}
    for name, restart in (("own_restart", None),
                          ("half_period_off", 0.5 / 600e6 + detector.lock_offset_s)):
        loop.plant.restart_phase_s = restart
        recorder = Recorder(loop)
        await loop.run(5)
        loop.write(CTRL, ENABLE | RATIO12 | STANDBY)
        await loop.run(HOLD_PERIODS)
        loop.write(CTRL, ENABLE | RATIO12)
        await loop.run(AFTER_PERIODS)
        loop.watchers.remove(recorder)
        cycles[name] = recorder.rows
        loop.plant.restart_phase_s = None
        await loop.run(200)
    path = Path(os.environ.get("STANDBY_PINS", "standby_pins.json"))
    path.write_text(json.dumps(cycles))
