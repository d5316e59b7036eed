"""Self-checking bench of the control logic, closed around the plant"""

import math

import cocotb

from harness import (BAND, BAND_OVERRIDE, CORNERS, COUNT, CTRL, ENABLE, EXCLUSIVE, GAIN_OVERRIDE,
                     LOCK_SAMPLES, LOST_LOCK, RATIO12, STANDBY, STATUS, Loop, load_parameter_sets,
                     record_case)
from pll.model.plant import PUMP_HEADROOM_V

PARAMS = load_parameter_sets()
RELOCK_LIMIT_PERIODS = 100
STANDBY_PERIODS = 500
STANDBY_PHASES = 16
HOLD_PERIODS = 300


def timeouts(dut):
    """FLL and relock timeouts of the design, in reference cycles."""
    return int(dut.sequencer.FLL_TIMEOUT.value), int(dut.sequencer.RELOCK_TIMEOUT.value)


def search_periods(dut):
    """Preset and the three trials of the band search, in reference cycles."""
    preset = int(dut.sequencer.PRESET_CYCLES.value)
    settle = int(dut.band_search.SETTLE_CYCLES.value)
    windows = int(dut.band_search.WINDOWS.value)
    return preset + 3 * (settle + 2 + 32 * windows)


def cold_limit(dut):
    fll_timeout, relock_timeout = timeouts(dut)
    return 2 * search_periods(dut) + 2 * fll_timeout + 2 * relock_timeout


def band_fcode(word):
    """The FLL pump's current code from a BAND read, bit 7 high and bit 3 low."""
    return ((word >> 6) & 2) | ((word >> 3) & 1)


def check_fcode_read(loop, word):
    """The code read from BAND is the one on the pins and the table's for the band in use."""
    ratio = 12 if loop.controls["ratio12"] else 8
    expected = loop.fcodes[ratio][word & 7]
    if band_fcode(word) != loop.controls["fcode"] or band_fcode(word) != expected:
        loop.fail(f"BAND reads FLL code {band_fcode(word)}, the pins {loop.controls['fcode']}, "
                  f"the table {expected} for band {word & 7} at ratio {ratio}")


def ctrl_word(ratio, standby=False):
    return ENABLE | (RATIO12 if ratio == 12 else 0) | (STANDBY if standby else 0)


def finish(loop, figures=None):
    """Record the case and fail it on any problem met."""
    summary = loop.false_lock_summary()
    if summary:
        loop.log(summary)
        figures = dict(figures or {}, false_lock_periods=loop.false_lock_longest,
                       false_lock_ppm=loop.false_lock_worst_ppm,
                       false_lock_outside_inwin=loop.false_lock_outside)
    record_case(loop.name, not loop.problems, loop.problems, figures)
    assert not loop.problems, "; ".join(sorted(set(loop.problems)))


class StateTrace:
    """Every state that the sequencer passes through, with the periods spent in each visit."""

    def __init__(self, loop):
        self.visits = []
        loop.watchers.append(self)

    def __call__(self, loop, controls, out):
        if self.visits and self.visits[-1][0] == loop.state:
            self.visits[-1][1] += 1
        else:
            self.visits.append([loop.state, 1])

    def names(self):
        return [name for name, _ in self.visits]

    def count(self, name):
        return sum(1 for state, _ in self.visits if state == name)


async def cold_start(dut, corner, ratio, name, seed=1):
    """Start from reset and lock, checking the FLL settles inside its timeout."""
    loop = Loop(dut, corner, PARAMS, seed=seed, name=name)
    await loop.start()
    trace = StateTrace(loop)
    loop.write(CTRL, ctrl_word(ratio))
    periods = await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock flagged")
    loop.watchers.remove(trace)
    return loop, trace, periods


async def lock_first(dut, corner, ratio, name, seed=1):
    loop, trace, periods = await cold_start(dut, corner, ratio, name, seed)
    if periods is None:
        finish(loop)
    return loop


# cold start at each corner and ratio

async def cold_start_case(dut, corner, ratio, name):
    loop, trace, periods = await cold_start(dut, corner, ratio, name)
    fll_timeout, _ = timeouts(dut)
    figures = {"lock_us": None if periods is None else periods * 0.02}

    # sequence and FLL settling
    names = trace.names()
    expected = ["preset", "search", "fll", "acquire", "locked"]
    if [state for state in names if state != "off"][:5] != expected:
        loop.fail(f"sequence {names[:8]}, not {expected}")
    fll_periods = [length for state, length in trace.visits if state == "fll"]
    if fll_periods:
        figures["fll_settle_us"] = fll_periods[0] * 0.02
        loop.log(f"FLL quiet after {fll_periods[0]} periods, timeout {fll_timeout}")
        if fll_periods[0] >= fll_timeout:
            loop.fail(f"FLL took {fll_periods[0]} periods against its timeout of {fll_timeout}")
    if trace.count("preset") > 1:
        loop.fail("band stepped during a cold start")

    # hold lock
    if periods is not None:
        if not loop.truly_locked():
            loop.fail(f"lock flagged {loop.lock_error() * 1e12:.0f} ps and "
                      f"{loop.off_frequency_ppm():.0f} ppm from the lock point")
        await loop.run(HOLD_PERIODS)
        if not loop.locked or loop.lost_lock:
            loop.fail("lock not held")
        if not loop.calibrated or loop.cal_fail:
            loop.fail("calibrated not set or cal_fail set after lock")
        band = await loop.register(BAND)
        figures.update(band=band & 7, gain=(band >> 4) & 7, fcode=band_fcode(band))
        check_fcode_read(loop, band)
        loop.log(f"band {band & 7}, gain {(band >> 4) & 7}, FLL code {band_fcode(band)}, "
                 f"{loop.lock_error() * 1e12:.2f} ps, {loop.off_frequency_ppm():.3f} ppm")
    finish(loop, figures)


def cold_start_test(corner, ratio):
    name = f"cold_start_{corner}_ratio{ratio}"

    async def case(dut):
        await cold_start_case(dut, corner, ratio, name)

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for corner_name in CORNERS:
    for ratio_value in (8, 12):
        globals()[f"cold_start_{corner_name}_ratio{ratio_value}"] = cold_start_test(corner_name, ratio_value)


# no band reaches the target

@cocotb.test()
async def calibration_failure(dut):
    loop = Loop(dut, "tt_1v80_27C", PARAMS, name="calibration_failure")
    await loop.start()
    loop.plant.scale_tuning(0.6)
    trace = StateTrace(loop)
    loop.write(CTRL, ctrl_word(12))
    await loop.run_until(lambda lp: lp.cal_fail, cold_limit(dut) + 2000, "cal_fail set")
    await loop.run(50)
    flagged = int(loop.cal_fail and loop.locked_periods == 0 and not loop.calibrated)
    loop.log(f"cal_fail flagged {flagged}, states {trace.names()}")
    if not flagged:
        loop.fail("cal_fail not set, or lock claimed, with no band reaching the target")
    if loop.state != "fail":
        loop.fail(f"ended in state {loop.state}, not fail")
    finish(loop, {"cal_fail_flagged": flagged})


# band step when the searched band can't reach the target

async def band_step_run(dut, name, scale):
    """Search at ratio 8, then slow the ring so that the searched band falls short."""
    loop = Loop(dut, "tt_1v80_27C", PARAMS, name=name)
    await loop.start()
    trace = StateTrace(loop)
    loop.write(CTRL, ctrl_word(8))
    await loop.run_until(lambda lp: lp.state == "fll", 2 * search_periods(dut), "search done")
    searched = loop.controls["band"]
    if callable(scale):
        scale = scale(loop, searched)
    loop.log(f"band {searched} searched, ring slowed by {scale:.4f}")
    loop.plant.scale_tuning(scale)
    await loop.run_until(lambda lp: lp.locked or lp.cal_fail, cold_limit(dut) + 1000,
                         "lock or cal_fail")
    steps = trace.count("preset") - 1
    loop.log(f"states {trace.names()}, band {loop.controls['band']}")
    if steps != 1:
        loop.fail(f"{steps} band steps, not one")
    if loop.controls["band"] != searched - 1:
        loop.fail(f"band {loop.controls['band']} after the step, not {searched - 1}")
    return loop, trace


def short_scale(loop, band):
    """Tuning scale at which a band falls short of 400 MHz and the next faster band still reaches it.

    Both are read at the pumps' highest vctrl. The window count resolves 1 in 32, so the
    band is made short by the middle of the span between that resolution and the ratio of
    the two bands there.
    """
    highest = loop.plant.vdd - PUMP_HEADROOM_V
    top = float(loop.plant.tunings[8][band].frequency(highest))
    faster = float(loop.plant.tunings[8][band - 1].frequency(highest))
    resolution = 1 / 32
    if faster / top - 1 <= resolution:
        loop.fail(f"bands {band} and {band - 1} differ by {faster / top - 1:.1%} at {highest:.2f} V, "
                  f"within the count's resolution, so no one-band step can be made")
    shortfall = (resolution + faster / top - 1) / 2
    return 400e6 / (top * (1 + shortfall))


@cocotb.test()
async def band_step(dut):
    loop, trace = await band_step_run(dut, "band_step", short_scale)
    await loop.run(100)
    if not loop.locked or not loop.truly_locked() or loop.cal_fail:
        loop.fail("not locked in the stepped band")
    band = await loop.register(BAND)
    check_fcode_read(loop, band)
    finish(loop, {"states": trace.names(), "fcode": band_fcode(band)})


@cocotb.test()
async def band_step_then_fail(dut):
    loop, trace = await band_step_run(dut, "band_step_then_fail", 0.60)
    await loop.run(50)
    if not loop.cal_fail or loop.locked_periods or loop.state != "fail":
        loop.fail("cal_fail not set with lock never claimed after the stepped band failed")
    finish(loop, {"states": trace.names()})


# a slip in lock

@cocotb.test()
async def slip_in_lock(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "slip_in_lock")
    await loop.run(100)
    trace = StateTrace(loop)
    loop.log("kick of half a ring period")
    loop.plant.kick_phase(0.5 / 600e6)
    await loop.run_until(lambda lp: lp.lost_lock and not lp.locked, 20, "lost_lock set")
    await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock regained")
    await loop.run(100)
    if not loop.truly_locked():
        loop.fail("not at the lock point after the slip")
    if not loop.lost_lock:
        loop.fail("lost_lock not sticky")
    loop.log(f"states after the slip {trace.names()}")

    # clear by writing one
    loop.write(STATUS, LOST_LOCK)
    await loop.settle_writes()
    if loop.lost_lock:
        loop.fail("lost_lock not cleared by writing one")
    finish(loop, {"states": trace.names()})


# fractional lock of the sampling loop alone

@cocotb.test()
async def fractional_lock(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "fractional_lock")
    await loop.run(50)
    trace = StateTrace(loop)
    loop.log("ring moved to 583.33 MHz")
    loop.plant.set_state(f_ring_hz=583.333333e6)
    await loop.run(20)
    await loop.run_until(lambda lp: lp.state != "relock", 2000, "relock left")
    held_hz = loop.out["f_ring_hz"]
    loop.log(f"ring at {held_hz / 1e6:.3f} MHz when the relock timeout ran out")
    await loop.run_until(lambda lp: lp.state == "fll", 5, "FLL started")
    await loop.run(34)
    count = await loop.register(COUNT)
    loop.log(f"first FLL window count {count}")
    await loop.run_until(lambda lp: lp.locked and lp.state == "locked" and lp.truly_locked(),
                         cold_limit(dut) * 2, "true lock")
    if "fll" not in trace.names():
        loop.fail("lock regained without the FLL")
    await loop.run(100)
    if not loop.truly_locked() or not loop.locked:
        loop.fail("not in true lock at the end")
    loop.log(f"states {trace.names()}")
    finish(loop, {"states": trace.names(), "held_mhz": held_hz / 1e6, "fll_count": count})


# drift followed in lock

@cocotb.test()
async def drift_in_lock(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "drift_in_lock")
    start_v = loop.out["vctrl"]
    loop.log("drift of 0.1 MHz/us")
    loop.plant.set_drift(1e11)
    await loop.run(3000)
    moved = loop.out["vctrl"] - start_v
    loop.log(f"vctrl moved {moved * 1e3:.1f} mV, error {loop.lock_error() * 1e12:.2f} ps")
    if loop.lost_lock or not loop.locked:
        loop.fail("loss of lock flagged while following drift")
    if abs(moved) < 0.005:
        loop.fail("vctrl did not follow the drift")
    finish(loop, {"vctrl_moved_mv": moved * 1e3})


# standby entry and exit over a whole period of restart phase

def restart_phases(loop):
    """Restart phase errors over one ring period, with the unstable crossing."""
    period = 1 / 600e6
    detector = loop.plant.detector[12]
    lags = [period * index / STANDBY_PHASES for index in range(STANDBY_PHASES)]
    return [lag + detector.lock_offset_s for lag in lags + [detector.falling_lag_s]]


class StandbyWatch:
    """Checks the standby sequence and the helper while standby is entered and left."""

    def __init__(self, loop):
        self.previous = None
        self.hold_period = None
        self.helper_used = False
        self.preset_seen = False
        loop.watchers.append(self)

    def __call__(self, loop, controls, out):
        previous, self.previous = self.previous, controls
        if controls["fll_en"] or controls["div_en"]:
            self.helper_used = True
        if controls["preset"]:
            self.preset_seen = True
        if previous is None:
            return

        # hold switch first, everything else a cycle later
        if controls["c1_hold"] and not previous["c1_hold"]:
            self.hold_period = loop.period
            for name in ("sspd_en", "ring_en", "bias_en", "band", "gain"):
                if controls[name] != previous[name]:
                    loop.fail(f"{name} changed on the c1_hold edge")
        if self.hold_period == loop.period - 1:
            for name in ("sspd_en", "fll_en", "ring_en", "div_en"):
                if controls[name]:
                    loop.fail(f"{name} still high a cycle after c1_hold")
            if not controls["bias_en"]:
                loop.fail("bias off in standby")

        # one edge for the exit
        if previous["c1_hold"] and not controls["c1_hold"]:
            if not (controls["ring_en"] and controls["sspd_en"]):
                loop.fail("ring_en and sspd_en not raised on the edge that drops c1_hold")
        if controls["c1_hold"] and previous["c1_hold"] and controls["band"] != previous["band"]:
            loop.fail("band changed in standby")


def settle_period(errors, within_s):
    """First index from which every error stays within the bound, None if the last does not."""
    last_out = None
    for index, error in enumerate(errors):
        if not (math.isfinite(error) and abs(error) <= within_s):
            last_out = index
    if last_out == len(errors) - 1:
        return None
    return 0 if last_out is None else last_out + 1


async def standby_cycle(loop, ratio, restart_lag=None):
    """Enter standby in lock, wait 10 us and leave; returns the relock time in periods."""
    if restart_lag is not None:
        loop.plant.restart_phase_s = restart_lag
    watch = StandbyWatch(loop)
    band_before, gain_before = loop.controls["band"], loop.controls["gain"]
    loop.write(CTRL, ctrl_word(ratio, standby=True))
    await loop.run(STANDBY_PERIODS)
    if loop.state != "standby":
        loop.fail(f"state {loop.state} in standby")
    watch.helper_used = False
    loop.write(CTRL, ctrl_word(ratio))
    errors = []
    await loop.step()
    await loop.step()
    for _ in range(RELOCK_LIMIT_PERIODS + LOCK_SAMPLES + 36):
        await loop.step()
        errors.append(loop.lock_error())
        if loop.locked and len(errors) > RELOCK_LIMIT_PERIODS:
            break
    loop.watchers.remove(watch)
    settle = settle_period(errors, 50e-12)
    relock = None if settle is None else settle + 2
    if watch.helper_used:
        loop.fail("helper on during standby exit")
    if watch.preset_seen:
        loop.fail("preset during standby")
    if (loop.controls["band"], loop.controls["gain"]) != (band_before, gain_before):
        loop.fail("band or gain changed across standby")
    if not loop.locked:
        loop.fail(f"lock not flagged {len(errors) + 2} periods after standby exit")
    return relock


@cocotb.test()
async def standby_restart_phases(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "standby_restart_phases")
    await loop.run(100)
    worst = 0
    missed = []
    for lag in restart_phases(loop):
        relock = await standby_cycle(loop, 12, lag)
        loop.log(f"restart phase error {lag * 1e12:.0f} ps: relock "
                 f"{'none' if relock is None else f'{relock * 20} ns'}")
        if relock is None or relock > RELOCK_LIMIT_PERIODS:
            missed.append(round(lag * 1e12))
        else:
            worst = max(worst, relock)
        await loop.run(20)
    if missed:
        loop.fail(f"no relock inside 2 us from restart lags {missed} ps")
    if loop.lost_lock:
        loop.fail("lost_lock set by standby")
    finish(loop, {"worst_relock_ns": worst * 20, "missed_lags_ps": missed})


# standby writes keep band, code and vctrl

@cocotb.test()
async def standby_keeps_state(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "standby_keeps_state")
    await loop.run(100)
    trace = StateTrace(loop)
    band_before = await loop.register(BAND)
    entry_v = loop.out["vctrl"]
    loop.write(CTRL, ctrl_word(12, standby=True))
    await loop.run(100)

    # same word again in standby
    loop.write(CTRL, ctrl_word(12, standby=True))
    await loop.run(100)
    band_held = await loop.register(BAND)
    loop.write(CTRL, ctrl_word(12))
    await loop.run_until(lambda lp: not lp.controls["c1_hold"], 5, "hold switch closed")
    exit_v = loop.out["vctrl"]
    await loop.run_until(lambda lp: lp.locked, RELOCK_LIMIT_PERIODS + LOCK_SAMPLES + 16,
                         "lock after standby")
    band_after = await loop.register(BAND)
    droop = abs(exit_v - entry_v)
    loop.log(f"BAND {band_before:#04x} {band_held:#04x} {band_after:#04x}, vctrl held within "
             f"{droop * 1e3:.2f} mV")
    if not band_before == band_held == band_after:
        loop.fail("band or gain code changed across standby")
    if droop > 0.005:
        loop.fail(f"vctrl moved {droop * 1e3:.1f} mV across standby")
    if {"preset", "search", "fll"} & set(trace.names()):
        loop.fail(f"standby write restarted the loop: {trace.names()}")
    finish(loop, {"vctrl_held_mv": droop * 1e3})


# ratio write in lock

@cocotb.test()
async def ratio_write_in_lock(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "ratio_write_in_lock")
    await loop.run(50)
    trace = StateTrace(loop)
    loop.write(CTRL, ctrl_word(8))
    await loop.run_until(lambda lp: lp.state == "preset", 5, "restart")
    await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock at ratio 8")
    await loop.run(100)
    names = trace.names()
    if names[:3] != ["locked", "preset", "search"]:
        loop.fail(f"ratio write did not restart from preset and search: {names[:6]}")
    if not loop.truly_locked() or not loop.locked:
        loop.fail("not locked at 400 MHz")
    if loop.lost_lock:
        loop.fail("lost_lock set by a ratio write")
    finish(loop, {"states": names})


# writes that must change nothing

@cocotb.test()
async def register_out_of_range(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "register_out_of_range")
    await loop.run(50)
    trace = StateTrace(loop)
    band_before = await loop.register(BAND)
    ctrl_before = await loop.register(CTRL)

    # read-only count, status bits other than lost_lock, reserved bits
    loop.write(COUNT, 0xFF)
    loop.write(STATUS, 0xFF & ~LOST_LOCK)
    loop.write(CTRL, ctrl_word(12) | 0xE0)
    loop.write(BAND, (band_before & 0x77) | 0x88)
    await loop.settle_writes()
    await loop.run(100)
    ctrl_after = await loop.register(CTRL)
    band_after = await loop.register(BAND)
    if ctrl_after != ctrl_before or ctrl_after & 0xE0:
        loop.fail(f"CTRL read {ctrl_after:#04x} after reserved writes, {ctrl_before:#04x} before")
    if band_after != band_before:
        loop.fail(f"BAND read {band_after:#04x} after reserved writes, {band_before:#04x} before")
    if set(trace.names()) != {"locked"} or not loop.locked:
        loop.fail(f"out-of-range writes disturbed the loop: {trace.names()}")

    # an override value written with its flag off changes nothing either
    loop.write(BAND, ((band_before + 1) & 7) | ((((band_before >> 4) + 1) & 7) << 4))
    await loop.settle_writes()
    await loop.run(20)
    if set(trace.names()) != {"locked"}:
        loop.fail(f"override value with its flag off restarted the loop: {trace.names()}")
    finish(loop)


@cocotb.test()
async def override_write(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "override_write")
    band_before = await loop.register(BAND)
    trace = StateTrace(loop)

    # override the band and gain with the ones found
    loop.write(BAND, band_before & 0x77)
    loop.write(CTRL, ctrl_word(12) | BAND_OVERRIDE | GAIN_OVERRIDE)
    await loop.run_until(lambda lp: lp.state == "preset", 5, "restart")
    await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock with overrides")
    names = trace.names()
    if "preset" not in names or "search" in names:
        loop.fail(f"override write should restart without a search: {names}")
    band_after = await loop.register(BAND)
    if band_after != band_before:
        loop.fail(f"BAND read {band_after:#04x} with overrides, {band_before:#04x} before")
    finish(loop, {"states": names})


# standby entry from every state of the sequencer

STANDBY_ENTRY_LIMIT = 4
STANDBY_ENTRY_HOLD = 100

# where the sequencer goes on standby exit, by the state that standby was entered from
STANDBY_RESUME = {"off": "preset", "preset": "preset", "search": "preset", "fll": "fll",
                  "acquire": "fll", "locked": "wake", "relock": "wake", "wake": "wake",
                  "fail": "fail"}


class StandbyEntryWatch:
    """Checks every period from a standby write until the exit."""

    def __init__(self, loop):
        self.previous = None
        self.band = None
        self.standby_periods = 0
        loop.watchers.append(self)

    def __call__(self, loop, controls, out):
        previous, self.previous = self.previous, controls
        if previous and controls["c1_hold"] and not previous["c1_hold"]:
            for name in ("bias_en", "ring_en", "div_en", "sspd_en", "fll_en", "band", "gain"):
                if controls[name] != previous[name]:
                    loop.fail(f"{name} changed on the c1_hold edge")
        if loop.state != "standby":
            return
        self.standby_periods += 1
        if self.band is None:
            self.band = controls["band"]
        if controls["band"] != self.band:
            loop.fail("band changed in standby")
        running = [name for name in ("ring_en", "div_en", "fll_en", "sspd_en", "preset", "nudge")
                   if controls[name]]
        if running:
            loop.fail(f"{', '.join(running)} high in standby")
        if not controls["bias_en"] or not controls["c1_hold"]:
            loop.fail("bias off or hold switch closed in standby")
        if loop.plant.running:
            loop.fail("ring running in standby")


async def reach_for_standby(dut, loop, state, ratio):
    """Drive the loop into a state of the sequencer; False if it was not reached."""
    def there(lp):
        return lp.state == state

    if state == "off":
        loop.write(CTRL, ctrl_word(ratio) & ~ENABLE)
        await loop.settle_writes()
        return loop.state == "off"
    if state == "fail":
        loop.plant.scale_tuning(0.6)
        loop.write(CTRL, ctrl_word(ratio))
        return await loop.run_until(there, cold_limit(dut) + 2000, "fail") is not None
    loop.write(CTRL, ctrl_word(ratio))
    if state in ("preset", "search", "fll", "acquire"):
        reached = await loop.run_until(there, cold_limit(dut), state) is not None
        await loop.run({"preset": 10, "search": 40, "fll": 30, "acquire": 5}[state])
        return reached and loop.state == state
    if await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock flagged") is None:
        return False
    await loop.run(50)
    if state == "relock":
        loop.plant.kick_phase(0.5 / (ratio * 50e6))
        return await loop.run_until(there, 20, state) is not None
    if state == "wake":
        loop.write(CTRL, ctrl_word(ratio, standby=True))
        await loop.run(50)
        loop.write(CTRL, ctrl_word(ratio))
        return await loop.run_until(there, 10, state) is not None
    return loop.state == state


def standby_entry_test(state):
    name = f"standby_entry_{state}"

    async def case(dut):
        ratio = 12
        loop = Loop(dut, "tt_1v80_27C", PARAMS, name=name)
        await loop.start()
        if not await reach_for_standby(dut, loop, state, ratio):
            loop.fail(f"state {state} not reached")
            finish(loop)
        loop.log(f"standby written in state {loop.state}")
        watch = StandbyEntryWatch(loop)
        loop.write(CTRL, ctrl_word(ratio, standby=True))
        await loop.run_until(lambda lp: lp.state == "standby", STANDBY_ENTRY_LIMIT, "standby")
        await loop.run(STANDBY_ENTRY_HOLD)

        # leave and follow the sequence
        trace = StateTrace(loop)
        loop.write(CTRL, ctrl_word(ratio))
        await loop.run_until(lambda lp: lp.state != "standby", STANDBY_ENTRY_LIMIT, "standby left")
        loop.watchers.remove(watch)
        resumed = next((name for name in trace.names() if name != "standby"), None)
        if resumed != STANDBY_RESUME[state]:
            loop.fail(f"standby from {state} resumed in {resumed}, not {STANDBY_RESUME[state]}")
        if state == "fail":
            await loop.run(50)
            if loop.state != "fail" or loop.locked_periods:
                loop.fail(f"standby from fail left state {loop.state}")
        else:
            await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock after standby")
            await loop.run(50)
            if not loop.truly_locked():
                loop.fail("not at the lock point after standby")
        loop.log(f"states after standby {trace.names()}")
        finish(loop, {"standby_periods": watch.standby_periods, "states": trace.names()})

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for state_name in STANDBY_RESUME:
    globals()[f"standby_entry_{state_name}"] = standby_entry_test(state_name)


# standby exit at each corner and ratio

def standby_exit_test(corner, ratio):
    name = f"standby_exit_{corner}_ratio{ratio}"

    async def case(dut):
        loop = await lock_first(dut, corner, ratio, name)
        await loop.run(100)
        detector = loop.plant.detector[ratio]
        worst, missed = 0, []
        for label, lag in (("own restart", None),
                           ("falling crossing", detector.falling_lag_s + detector.lock_offset_s)):
            relock = await standby_cycle(loop, ratio, lag)
            loop.log(f"{label}: relock {'none' if relock is None else f'{relock * 20} ns'}")
            if relock is None or relock > RELOCK_LIMIT_PERIODS:
                missed.append(label)
            else:
                worst = max(worst, relock)
            await loop.run(20)
        if missed:
            loop.fail(f"no relock inside 2 us from the {' and the '.join(missed)}")
        if loop.lost_lock:
            loop.fail("lost_lock set by standby")
        finish(loop, {"worst_relock_ns": worst * 20, "missed": missed})

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for corner_name in CORNERS:
    for ratio_value in (8, 12):
        globals()[f"standby_exit_{corner_name}_ratio{ratio_value}"] = standby_exit_test(corner_name, ratio_value)


# cold start with the target at a band's edge

LOCK_REGION_V = 0.25
EDGE_HOLD_PERIODS = 100


def band_edge_test(corner, ratio, band, edge):
    name = f"band_edge_{corner}_ratio{ratio}_band{band}_{edge}"

    async def case(dut):
        loop = Loop(dut, corner, PARAMS, name=name)
        await loop.start()
        preset = loop.plant.vdd / 2
        edge_v = preset + (LOCK_REGION_V if edge == "top" else -LOCK_REGION_V)
        scale = ratio * 50e6 / float(loop.plant.tunings[ratio][band].frequency(edge_v))
        loop.log(f"ring scaled by {scale:.4f}, target at {edge_v:.2f} V in band {band}")
        loop.plant.scale_tuning(scale)
        trace = StateTrace(loop)
        loop.write(CTRL, ctrl_word(ratio))
        periods = await loop.run_until(lambda lp: lp.locked, cold_limit(dut) + 1000, "lock flagged")
        figures = {"lock_us": None if periods is None else periods * 0.02, "states": trace.names()}
        if periods is not None:
            await loop.run(EDGE_HOLD_PERIODS)
            if not loop.locked or not loop.truly_locked() or loop.lost_lock:
                loop.fail("lock not held at the lock point")
            figures.update(band=loop.controls["band"], vctrl=loop.out["vctrl"])
            loop.log(f"band {loop.controls['band']}, vctrl {loop.out['vctrl']:.3f} V, "
                     f"states {trace.names()}")
        finish(loop, figures)

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


# Leave out the fast corner, whose cold starts already hang on the FLL and the lock window
for corner_name in ("tt_1v80_27C", "ss_1v71_105C"):
    for ratio_value in (8, 12):
        for band_value in range(8):
            for edge_name in ("bottom", "top"):
                globals()[f"band_edge_{corner_name}_ratio{ratio_value}_band{band_value}_{edge_name}"] = \
                    band_edge_test(corner_name, ratio_value, band_value, edge_name)


# cold start with the FLL still slewing: far from the preset level, or after a ring that drifts

SLEW_BAND = 0
SLEW_DRIFT_HZ_PER_S = 1e11


def fll_slewing_test(name, override_band, drift_hz_per_s):
    async def case(dut):
        loop = Loop(dut, "tt_1v80_27C", PARAMS, name=name)
        await loop.start()
        trace = StateTrace(loop)
        if override_band is None:
            loop.write(CTRL, ctrl_word(12))
        else:
            loop.write(BAND, override_band)
            loop.write(CTRL, ctrl_word(12) | BAND_OVERRIDE)
        await loop.run_until(lambda lp: lp.state == "fll", cold_limit(dut), "FLL started")
        loop.log(f"band {loop.controls['band']}, ring drifting {drift_hz_per_s / 1e12:.1f} MHz/us")
        loop.plant.set_drift(drift_hz_per_s)
        await loop.run_until(lambda lp: lp.state != "fll", cold_limit(dut), "FLL left")
        loop.plant.set_drift(0.0)
        await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock flagged")
        await loop.run(100)
        if not loop.locked or not loop.truly_locked():
            loop.fail("not locked at the lock point")
        loop.log(f"states {trace.names()}, vctrl {loop.out['vctrl']:.3f} V")
        finish(loop, {"states": trace.names()})

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


cold_start_fll_far = fll_slewing_test("cold_start_fll_far", SLEW_BAND, 0.0)
cold_start_fll_drifting = fll_slewing_test("cold_start_fll_drifting", None, SLEW_DRIFT_HZ_PER_S)


# drift in lock past the top of the band

EDGE_DRIFT_HZ_PER_S = -2.5e11


@cocotb.test()
async def drift_past_band_edge(dut):
    loop = await lock_first(dut, "tt_1v80_27C", 12, "drift_past_band_edge")
    band = loop.controls["band"]
    trace = StateTrace(loop)
    loop.log(f"band {band}, drift {EDGE_DRIFT_HZ_PER_S / 1e12:.1f} MHz/us")
    loop.plant.set_drift(EDGE_DRIFT_HZ_PER_S)
    lost = await loop.run_until(lambda lp: lp.lost_lock, 20000, "lost_lock set")
    loop.plant.set_drift(0.0)
    if lost is not None:
        loop.log(f"vctrl {loop.out['vctrl']:.3f} V at the loss of lock")
        await loop.run_until(lambda lp: lp.locked, 3 * cold_limit(dut), "lock in the next band")
        await loop.run(100)
        if loop.controls["band"] != band - 1:
            loop.fail(f"band {loop.controls['band']} after the drift, not {band - 1}")
        if not loop.locked or not loop.truly_locked():
            loop.fail("not locked at the lock point in the next band")
    loop.log(f"states {trace.names()}")
    finish(loop, {"states": trace.names()})


# a ring fast enough to count past 64 at ratio 8

FAST_RING_SCALE = 1.06


@cocotb.test()
async def fast_ring_ratio8(dut):
    loop = Loop(dut, "ff_1v89_m40C", PARAMS, name="fast_ring_ratio8")
    await loop.start()
    loop.plant.scale_tuning(FAST_RING_SCALE)
    fast = [band for band in range(8)
            if FAST_RING_SCALE * float(loop.plant.tunings[8][band].frequency(loop.plant.vdd / 2)) > 800e6]
    loop.log(f"bands {fast} above 800 MHz at the preset level")
    if fast != [0, 1, 2, 3, 4]:
        loop.fail(f"bands {fast} above 800 MHz, not bands 0 to 4")
    trace = StateTrace(loop)
    loop.write(CTRL, ctrl_word(8))
    await loop.run_until(lambda lp: lp.state == "search", 2 * search_periods(dut), "search started")

    # the first trial counts band 4
    await loop.run(int(dut.band_search.SETTLE_CYCLES.value) + 40)
    count = await loop.register(COUNT)
    loop.log(f"band {loop.controls['band']} counts {count} in a window")
    if count < 64:
        loop.fail(f"band 4 counted {count}, wrapped below 64")
    await loop.run_until(lambda lp: lp.state == "fll", 2 * search_periods(dut), "search done")
    searched = loop.controls["band"]
    if searched != 7:
        loop.fail(f"band {searched} searched, not 7")
    await loop.run_until(lambda lp: lp.locked, cold_limit(dut), "lock flagged")
    if loop.locked and not loop.truly_locked():
        loop.fail("lock flagged off the lock point")
    loop.log(f"states {trace.names()}, vctrl {loop.out['vctrl']:.3f} V")
    finish(loop, {"count": count, "searched_band": searched, "states": trace.names()})


# the two loops never together, over every case above

@cocotb.test()
async def loops_never_together(dut):
    print(f"[logic] loops_never_together: {EXCLUSIVE['violations']} periods with both loops driving "
          f"out of {EXCLUSIVE['periods']}", flush=True)
    problems = []
    if EXCLUSIVE["periods"] == 0:
        problems.append("no period was checked")
    if EXCLUSIVE["violations"]:
        problems.append(f"both loops drove vctrl in {EXCLUSIVE['violations']} periods")
    record_case("loops_never_together", not problems, problems, dict(EXCLUSIVE))
    assert not problems, "; ".join(problems)
