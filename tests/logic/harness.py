"""Closed loop of the control logic around the plant"""

import json
import math
import os
from pathlib import Path

from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from pll.model import table as gain_table
from pll.model.params import ModelInputError, fll_code_currents
from pll.model.plant import Plant

REFERENCE_PERIOD_PS = 20000
DIVIDED_PULSE_PS = 2000
CORNERS = ("tt_1v80_27C", "ss_1v71_105C", "ff_1v89_m40C")
RATIOS = (8, 12)

# register map
CTRL, BAND, STATUS, COUNT = range(4)
ENABLE, RATIO12, STANDBY, BAND_OVERRIDE, GAIN_OVERRIDE = (1 << bit for bit in range(5))
LOST_LOCK = 1 << 3

STATE_NAMES = ("off", "preset", "search", "fll", "acquire", "locked", "relock", "hold",
               "standby", "wake", "fail")
CONTROLS = ("bias_en", "ring_en", "div_en", "sspd_en", "fll_en", "ratio12", "band", "gain",
            "fcode", "preset", "c1_hold", "pfd_clear", "nudge")

# lock as the loop bench defines it: mean frequency over the last 0.5 us within 2 ppm of N times
# the reference, and the lag inside the lock detector's window
LOCK_FREQUENCY_PPM = 2.0
LOCK_MEAN_PERIODS = 25

# periods checked, and periods with both loops driving vctrl, over every case
EXCLUSIVE = {"periods": 0, "violations": 0}

# lock after this many good samples, handoff after this many quiet periods
LOCK_SAMPLES = 128
QUIET_PERIODS = 64

# a detector output reaches a registered control this many periods later
# (two synchroniser flops, the monitor's counter, the registered control)
DECISION_LATENCY = 4

# a lock flag is false once the plant has been out of lock for longer than the logic needs to
# see it, which is the decision latency and the two wrong samples of a slip
FALSE_LOCK_PERIODS = DECISION_LATENCY + 2


class BenchError(Exception):
    """Missing or garbled bench input."""


def parameter_folder():
    return Path(os.environ.get("LOGIC_PARAMS", Path(__file__).parent / "params"))


def load_parameter_sets(folder=None):
    """Every corner's parameters by ratio, from the JSON files in the folder.

    Files are matched by their own corner and ratio entries, not by their names.
    """
    folder = Path(folder or parameter_folder())
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise BenchError(f"no parameter files in {folder}")
    sets = {}
    for path in paths:
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path} is not JSON: {error}") from None
        if not isinstance(params, dict) or "corner" not in params or "ratio" not in params:
            raise BenchError(f"{path} lacks a corner or ratio entry")
        corner, ratio = params["corner"], int(params["ratio"])
        if ratio not in RATIOS:
            raise BenchError(f"{path} has ratio {ratio}, not 8 or 12")
        if ratio in sets.setdefault(corner, {}):
            raise BenchError(f"two parameter files for {corner} ratio {ratio}")
        try:
            fll_code_currents(params)
        except ModelInputError as error:
            raise BenchError(f"{path}: {error}") from None
        sets[corner][ratio] = params
    missing = [f"{corner} ratio {ratio}" for corner in CORNERS for ratio in RATIOS
               if ratio not in sets.get(corner, {})]
    if missing:
        raise BenchError(f"no parameters in {folder} for {', '.join(missing)}")
    return sets


def results_folder():
    folder = Path(os.environ.get("LOGIC_RESULTS", "logic_results"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def record_case(name, passed, problems, figures=None):
    """Write one case's verdict for the command bench."""
    text = json.dumps({"case": name, "passed": passed, "problems": problems,
                       "figures": figures or {}}, indent=1)
    (results_folder() / f"{name}.json").write_text(text)


def pump_drives(out, nudge_charge_c):
    """Whether the FLL pump and the sampling loop put charge on vctrl this period.

    The nudge is part of the sampling mode, so its own charge is left out.
    """
    helper = bool(out["helper_drive"])
    if helper and nudge_charge_c and "helper_charge_c" in out:
        helper = out["helper_charge_c"] > 1.01 * nudge_charge_c
    return helper, bool(out["sampling_drive"])


class Loop:
    """The logic and the plant, advanced one reference period at a time."""

    def __init__(self, dut, corner, params, seed=1, name="case"):
        self.dut = dut
        self.corner = corner
        self.name = name
        # each case's own copy, since the FLL pump's current follows the logic's code
        self.plant = Plant({ratio: dict(params[corner][ratio], fll=dict(params[corner][ratio]["fll"]))
                            for ratio in RATIOS}, seed=seed)
        self.fll_currents = {ratio: fll_code_currents(self.plant.params[ratio]) for ratio in RATIOS}
        self.fcodes = {ratio: gain_table.fcodes_for(ratio) for ratio in RATIOS}
        self.period = 0
        self.events = []
        self.writes = []
        self.read_address = None
        self.read_values = {}
        self.last_write = None
        self.driven_read = None
        self.status = 0
        self.controls = {}
        self.out = None
        self.problems = []
        self.watchers = []
        self.locked_periods = 0
        self.false_lock_run = 0
        self.false_lock_longest = 0
        self.false_lock_worst_ppm = 0.0
        self.false_lock_outside = 0
        self.good_runs = []
        self.quiet_runs = []
        self.previous_controls = None
        self.previous_locked = 0
        self.phases = []

    # set-up

    async def start(self):
        dut = self.dut
        Clock(dut.clk, REFERENCE_PERIOD_PS, unit="ps").start()
        dut.rst_n.value = 0
        dut.cfg_addr.value = STATUS
        dut.cfg_wdata.value = 0
        dut.cfg_write.value = 0
        dut.div_clk.value = 0
        dut.seen.value = 0
        dut.quad.value = 0
        dut.inwin.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk)
        await Timer(1, unit="ps")
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.clk)

    def false_lock_summary(self):
        """The longest false lock and its worst frequency error, once per case."""
        if not self.false_lock_longest:
            return None
        return (f"lock flagged up to {self.false_lock_longest} periods with the ring out of lock, "
                f"up to {self.false_lock_worst_ppm:.1f} ppm off over 0.5 us, "
                f"{self.false_lock_outside} periods outside inwin")

    def log(self, text):
        print(f"[logic] {self.name}: period {self.period}: {text}", flush=True)

    def fail(self, text):
        if text not in self.problems:
            self.log("FAIL " + text)
        self.problems.append(text)

    # registers

    def write(self, address, data):
        self.writes.append((address, data))

    def read(self, address):
        """Ask for a register; its value is in read_values after the next period."""
        self.read_address = address
        self.read_values.pop(address, None)

    @property
    def state(self):
        return STATE_NAMES[self.status >> 4] if (self.status >> 4) < len(STATE_NAMES) else "bad"

    @property
    def locked(self):
        return bool(self.status & 1)

    @property
    def calibrated(self):
        return bool(self.status & 2)

    @property
    def cal_fail(self):
        return bool(self.status & 4)

    @property
    def lost_lock(self):
        return bool(self.status & 8)

    # one reference period

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        edge_ps = get_sim_time("ps")
        await ReadOnly()
        controls = {name: int(getattr(dut, name).value) for name in CONTROLS}
        pin_locked = int(dut.locked.value)
        address = int(dut.cfg_addr.value)
        rdata = int(dut.cfg_rdata.value)
        if address == STATUS and self.last_write is None:
            self.status = rdata
            if pin_locked != rdata & 1:
                self.fail("locked pin differs from the STATUS register")
        elif address == self.driven_read:
            self.read_values[address] = rdata
        self.controls = controls

        # advance the plant through the period that this edge starts
        self.set_fll_current(controls["fcode"])
        out = self.plant.step(controls)
        self.clamp_to_supply(controls, out)
        self.out = out
        self.record_phase(out)
        self.period += 1
        self.check(controls, pin_locked, out)
        for watcher in list(self.watchers):
            watcher(self, controls, out)

        # drive the detector outputs and the register port for the next edge
        await Timer(1, unit="ps")
        dut.seen.value = int(out["seen"])
        dut.quad.value = int(out["quad"])
        dut.inwin.value = int(out["inwin"])
        dut.cfg_write.value = 0
        self.last_write = None
        self.driven_read = None
        if self.writes:
            address, data = self.writes.pop(0)
            dut.cfg_addr.value = address
            dut.cfg_wdata.value = data
            dut.cfg_write.value = 1
            self.last_write = (address, data)
        elif self.read_address is not None:
            dut.cfg_addr.value = self.read_address
            self.driven_read = self.read_address
            self.read_address = None
        else:
            dut.cfg_addr.value = STATUS

        # divided clock edges, spread over the period as short pulses
        edges = int(out["div_edges"])
        spacing = REFERENCE_PERIOD_PS // max(edges, 1)
        for index in range(edges):
            rise = edge_ps + spacing // 2 + index * spacing
            self.events += [(rise, 1), (rise + min(DIVIDED_PULSE_PS, spacing // 2), 0)]
        self.events.sort()
        next_edge = edge_ps + REFERENCE_PERIOD_PS
        while self.events and self.events[0][0] < next_edge:
            time_ps, level = self.events.pop(0)
            now = get_sim_time("ps")
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
            dut.div_clk.value = level

    def set_fll_current(self, fcode):
        """Run the plant's FLL pump at the current of the code that the logic drives."""
        for ratio in RATIOS:
            self.plant.params[ratio]["fll"]["icp_a"] = float(self.fll_currents[ratio][int(fcode)])

    def clamp_to_supply(self, controls, out):
        """Hold vctrl within the supply, where the pumps run out of headroom."""
        if controls["c1_hold"] or 0.0 <= out["vctrl"] <= self.plant.vdd:
            return
        out["vctrl"] = min(max(out["vctrl"], 0.0), self.plant.vdd)
        self.plant.set_state(vctrl=out["vctrl"])

    def record_phase(self, out):
        """Keep the ring's phase at each edge, None where the ring stopped or restarted."""
        running = self.plant.running and bool(out["f_ring_hz"]) and math.isfinite(out["lock_error_s"])
        self.phases.append((self.plant.ratio, self.plant.phase) if running else None)
        del self.phases[:-LOCK_MEAN_PERIODS - 1]

    # checks made every period

    def check_rules(self, controls, pin_locked, out):
        """Lock only after good samples, handoff only after a quiet PFD, as the plant gave them."""
        good = bool(out["quad"] and out["inwin"])
        self.good_runs.append(self.good_runs[-1] + 1 if good and self.good_runs else int(good))
        quiet = not out["seen"]
        self.quiet_runs.append(self.quiet_runs[-1] + 1 if quiet and self.quiet_runs else int(quiet))
        decided = len(self.good_runs) - 1 - DECISION_LATENCY
        previous = self.previous_controls
        if pin_locked and not self.previous_locked:
            if decided < 0 or self.good_runs[decided] < LOCK_SAMPLES:
                run = self.good_runs[decided] if decided >= 0 else 0
                self.fail(f"lock flagged after {run} good samples, not {LOCK_SAMPLES}")
        # every handoff from the frequency loop, whether its last period pumped or was gated
        if previous and previous["div_en"] and controls["sspd_en"] and not previous["sspd_en"]:
            if decided < 0 or self.quiet_runs[decided] < QUIET_PERIODS:
                run = self.quiet_runs[decided] if decided >= 0 else 0
                self.fail(f"handoff after {run} quiet periods, not {QUIET_PERIODS}")
        self.previous_controls = controls
        self.previous_locked = pin_locked

    def check_fcode(self, controls, previous):
        """The FLL pump's code is the table's for the band and ratio in use.

        The code follows a change of band or ratio one period later at most.
        """
        if previous is None or any(previous[name] != controls[name] for name in ("band", "ratio12")):
            return
        ratio = 12 if controls["ratio12"] else 8
        expected = self.fcodes[ratio][controls["band"]]
        if controls["fcode"] != expected:
            self.fail(f"FLL code {controls['fcode']} in band {controls['band']} at ratio {ratio}, "
                      f"the table gives {expected}")

    def check(self, controls, pin_locked, out):
        self.check_fcode(controls, self.previous_controls)
        self.check_rules(controls, pin_locked, out)
        nudge_a = self.plant.params[12 if controls["ratio12"] else 8]["fll"]["nudge_a"]
        nudge_charge = nudge_a * REFERENCE_PERIOD_PS * 1e-12 if controls["nudge"] else 0.0
        fll_drive, sampling = pump_drives(out, nudge_charge)
        EXCLUSIVE["periods"] += 1
        if controls["fll_en"] and controls["sspd_en"]:
            self.fail("fll_en and sspd_en high together")
        if fll_drive and sampling:
            self.fail("FLL pump and sampling loop drove vctrl in the same period")
        if (controls["fll_en"] and controls["sspd_en"]) or (fll_drive and sampling):
            EXCLUSIVE["violations"] += 1
        if pin_locked:
            self.locked_periods += 1
            if controls["fll_en"] or controls["div_en"] or not controls["sspd_en"]:
                self.fail("helper on or sampling loop off while locked")
            ppm = self.mean_frequency_ppm()
            inside = self.in_window()
            if ppm > LOCK_FREQUENCY_PPM or not inside:
                self.false_lock_run += 1
                if self.false_lock_run > FALSE_LOCK_PERIODS:
                    self.false_lock_longest = max(self.false_lock_longest, self.false_lock_run)
                    if ppm > LOCK_FREQUENCY_PPM:
                        self.false_lock_worst_ppm = max(self.false_lock_worst_ppm, ppm)
                    if not inside:
                        self.false_lock_outside += 1
                    self.fail("lock flagged with the ring out of lock (over 2 ppm in 0.5 us, or "
                              "outside inwin)")
            else:
                self.false_lock_run = 0
        else:
            self.false_lock_run = 0

    # plant figures

    def target_hz(self):
        ratio = 12 if self.controls.get("ratio12") else 8
        return ratio * 50e6

    def off_frequency_ppm(self):
        if not self.out or not self.out["f_ring_hz"]:
            return math.inf
        return abs(self.out["f_ring_hz"] / self.target_hz() - 1) * 1e6

    def mean_frequency_ppm(self):
        """Mean frequency error over the last 0.5 us of whole periods, inf if the ring restarted."""
        if len(self.phases) <= LOCK_MEAN_PERIODS or None in self.phases:
            return math.inf
        (ratio, first), (last_ratio, last) = self.phases[0], self.phases[-1]
        if any(entry[0] != ratio for entry in self.phases):
            return math.inf
        return abs(last - first) / (LOCK_MEAN_PERIODS * ratio) * 1e6

    def in_window(self):
        """Lag inside the lock detector's window, as the plant's characteristic gives it."""
        error = self.lock_error()
        ratio = 12 if self.controls.get("ratio12") else 8
        return math.isfinite(error) and bool(self.plant.detector[ratio].inwin(error))

    def lock_error(self):
        """Ring lag from the detector's lock point, s."""
        if not self.out:
            return math.nan
        return self.out.get("lock_error_s", self.out["phase_error_s"])

    def truly_locked(self, within_s=50e-12):
        error = self.lock_error()
        return math.isfinite(error) and abs(error) <= within_s and self.off_frequency_ppm() < 100

    # running

    async def run(self, periods):
        for _ in range(periods):
            await self.step()

    async def run_until(self, condition, limit, what):
        """Step until condition(self) holds; a miss within limit periods is a failure."""
        for count in range(limit):
            await self.step()
            if condition(self):
                self.log(f"{what} after {count + 1} periods")
                return count + 1
        self.fail(f"{what} not reached within {limit} periods (state {self.state})")
        return None

    async def register(self, address):
        while self.writes:
            await self.step()
        self.read(address)
        await self.step()
        await self.step()
        if address not in self.read_values:
            raise BenchError(f"register {address} was not read")
        return self.read_values[address]

    async def settle_writes(self):
        while self.writes:
            await self.step()
        await self.step()
        await self.step()
