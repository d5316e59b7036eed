"""Block measurement decks"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from pll import detector, measure, passives

F_REF = 50e6
T_REF = 1 / F_REF
WINDOW = (0.5, 1.2)
EDGE = 100e-12
RING_ENABLE = 1e-9
RING_TAPS = ("ph0", "ph45", "ph90", "ph135", "ph180", "ph225", "ph270", "ph315")
NOMINAL_GAIN_CODE = 4
GM_INPUT_V = 0.6  # the gm pump's input diode voltage, where ring decks hold ibias
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR_WORDS = ("error", "timestep too small", "singular matrix", "could not find",
               "unknown subckt", "no such vector", "aborted", "fatal")


class SimulationError(Exception):
    """An ngspice run that failed or gave no usable result."""


def log(text):
    print(f"[blocks] {text}", file=sys.stderr, flush=True)


# Kit cells

def kit_cells(texts, library=None):
    """Kit standard cells that the given deck texts use and do not define."""
    library = Path(library or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY)
    joined = "\n".join(texts).lower()
    defined = {line.split()[1] for line in joined.splitlines()
               if line.startswith(".subckt") and len(line.split()) > 1}
    used = set()
    for line in joined.splitlines():
        if line[:1] == "x":
            used.update(word for word in line.split() if word.startswith("sky130_fd_sc_hd__"))
    wanted = used - defined
    if not wanted:
        return ""
    if not library.is_file():
        raise SimulationError(f"kit cell library {library} not found")

    # copy each wanted subcircuit
    blocks, keep, found = [], False, set()
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
            if keep:
                found.add(words[1].lower())
        if keep:
            blocks.append(line)
        if words[:1] and words[0].lower() == ".ends":
            keep = False
    if wanted - found:
        raise SimulationError(f"kit cells {sorted(wanted - found)} not in {library}")
    return "\n".join(blocks) + "\n"


def check_log(text, name):
    """Raise on the first line of an ngspice log that reports a failure."""
    for line in text.splitlines():
        lower = line.lower()
        if lower.lstrip().startswith("warning"):
            continue
        if any(word in lower for word in ERROR_WORDS):
            raise SimulationError(f"{name}: ngspice reported '{line.strip()}'")


def subckt_ports(text, cell):
    """Port names of a subcircuit in a netlist, or None when it is absent."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    return None


# Simulator

class Simulator:
    """Runs decks of one corner, each in its own folder, and keeps their CPU time."""

    def __init__(self, folder, header, netlist, vdd, seed=None):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.seed = seed
        self.cpu = {}
        if not self.header.is_file():
            raise SimulationError(f"model header {self.header} not found")
        if not self.netlist.is_file():
            raise SimulationError(f"netlist {self.netlist} not found")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = self.netlist.read_text()

    @property
    def cpu_s(self):
        return sum(self.cpu.values())

    def has(self, cell):
        return subckt_ports(self.netlist_text, cell) is not None

    def instance(self, cell, name, **renamed):
        """Instance line of a block, each port on the net of its own name unless renamed."""
        ports = subckt_ports(self.netlist_text, cell)
        if ports is None:
            raise SimulationError(f"block {cell} is not in {self.netlist}")
        return f"x{name} " + " ".join(renamed.get(port, port) for port in ports) + f" {cell}"

    def run(self, name, body, control):
        """Run one deck in folder/name and return that folder.

        The KLU solver serves every analysis but .noise, which ngspice runs only
        with its own sparse solver, so a deck with a noise analysis asks for that.
        """
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        init = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
        if self.seed is not None:
            init.append(f"set rndseed={int(self.seed)}")
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        (folder / "bench_cells.spice").write_text(
            kit_cells([self.netlist_text, body]) or "* no kit cells\n")
        solver = "sparse" if any(line.lstrip().startswith("noise ") for line in control) \
            else "klu"
        lines = [f"* {name}", f".include {self.header.resolve()}",
                 f".include {self.netlist.resolve()}", ".include bench_cells.spice", "",
                 body, "", f".options method=trap {solver}", ".control", f"option {solver}",
                 "set num_threads=1",
                 "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        text = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(text)
        log(f"{name}: {cpu:.1f} s CPU")
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}), "
                                  f"see {folder / (name + '.log')}")
        check_log(text, name)
        return folder

    def wave(self, folder, file, names):
        try:
            return measure.read_wrdata(Path(folder) / file, names)
        except measure.MeasurementError as error:
            raise SimulationError(str(error)) from None


# Deck pieces

RECEIVER = """.subckt bench_receiver vdd vss in
xmn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
cout out vss 2f
.ends bench_receiver"""


OUTPUT_LOADS = ["ccmd clk_cmd 0 100f",
                "xcmdload clk_cmd vss vss vdd vdd cmd_load sky130_fd_sc_hd__clkbuf_4",
                "cdqs clk_dqs 0 100f",
                "xdqsload clk_dqs vss vss vdd vdd dqs_load sky130_fd_sc_hd__clkbuf_4",
                "xdivload div_clk vss vss vdd vdd div_load sky130_fd_sc_hd__buf_1"]


def next_stages(sim):
    """The core's clock buffers and disabled divider on their taps, with their output loads."""
    return ["* clock buffers and divider as in the core, divider disabled",
            sim.instance("outbuf", "cmd", inp="ph0", inn="ph180", out="clk_cmd"),
            sim.instance("outbuf", "dqs", inp="ph90", inn="ph270", out="clk_dqs"),
            "vdiv_en div_en 0 0", "vratio12 ratio12 0 0",
            sim.instance("divider", "divider", en="div_en", inp="ph90", inn="ph270",
                         out="div_clk"),
            *OUTPUT_LOADS]


def tap_loads(used=(), sim=None):
    """Three inputs on every ring tap as in the core, less those that blocks in the deck provide.

    Without sim every input is a receiver, the core's dummy. With sim the
    clock buffers and the divider stand on their taps as in the core: a
    receiver's light output puts more Miller charge on its tap than their
    inputs do, and with them the deck's ring ran 260 ppm faster, as in the
    core.
    """
    lines = ["* tap loads, three inputs a tap", RECEIVER]
    used = list(used)
    if sim is not None:
        lines += next_stages(sim)
        used += ["ph0", "ph180", "ph90", "ph270", "ph90", "ph270"]
    for tap in RING_TAPS:
        for copy in range(3 - used.count(tap)):
            lines.append(f"xrx_{tap}_{copy} vdd vss {tap} bench_receiver")
    return lines


def supplies(vdd):
    return [f"vdd vdd 0 {vdd}", "vss vss 0 0"]


def bits(name, code, vdd):
    return [f"v{name}{bit} {name}{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3)]


def step_pwl(name, at, vdd):
    return f"v{name} {name} 0 PWL(0 0 {at * 1e9:.4f}n 0 {at * 1e9 + 0.1:.4f}n {vdd})"


def reference_source(rises, stop, vdd, edge=EDGE):
    """PWL points of a clock whose rising edges start at the given times, high half a period."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or np.any(np.diff(rises) < T_REF / 2 + 2 * edge):
        raise SimulationError("reference edges are missing or closer than half a period")
    points = [(0.0, 0.0)]
    for start in rises:
        for at, level in ((start, 0.0), (start + edge, vdd),
                          (start + T_REF / 2, vdd), (start + T_REF / 2 + edge, 0.0)):
            if at <= points[-1][0]:
                raise SimulationError(f"reference edge at {at * 1e9:.3f} ns is out of order")
            points.append((at, level))
    return " ".join(f"{at * 1e9:.6f}n {level:g}" for at, level in points if at <= stop + T_REF)


def reference(rises, stop, vdd):
    """The reference through a kit buffer, as a real source impedance."""
    return ["* reference through a kit buffer",
            f"vrefsrc refsrc 0 PWL({reference_source(rises, stop, vdd)})",
            "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2"]


def step_for(frequency, steps=50):
    return 1.0 / frequency / steps


def tran(step, stop):
    return f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p"


START_IMBALANCE_V = 0.05
CORE_STEP_TOP = 1.05  # time step of the whole-core runs, 50 steps a cycle at 1.05 x target


def ring_core(sim, band, enable_at=RING_ENABLE):
    """Bias and ring with the band code; bias on from the start, ring enabled at enable_at.

    With enable_at None the ring is enabled throughout and starts from ph0
    and ph180 set START_IMBALANCE_V either side of mid-supply. The enable
    edge kicks vbp by some 35 mV, and vbp recovers through the replica into
    the starve gates with a time constant of 25 to 40 ns, so a ring started
    by its edge runs 0.4 % slow 50 ns on; started near its balance point the
    ring is within 100 ppm of its settled frequency 20 ns on.
    """
    vdd = sim.vdd
    if enable_at is None:
        enable = [f"vring_en ring_en 0 {vdd}",
                  f".ic v(ph0)={vdd / 2 + START_IMBALANCE_V:.4f} "
                  f"v(ph180)={vdd / 2 - START_IMBALANCE_V:.4f}"]
    else:
        enable = [step_pwl("ring_en", enable_at, vdd)]
    return ["* bias on throughout, ring enable, band code",
            *supplies(vdd),
            f"vbias_en bias_en 0 {vdd}",
            *enable,
            *bits("band", band, vdd),
            sim.instance("bias", "bias", en="bias_en"),
            sim.instance("ring", "ring", en="ring_en")]


# Ring and bias

def ring_deck(sim, band, vctrl, enable_at=RING_ENABLE, loaded=True):
    """Ring and bias with vctrl held, loaded as in the core by its disabled blocks.

    The bias block's ibias output is a mirror leg of its own that feeds only
    the gm pump, so a source at the pump's input voltage stands in for the
    pump here. The clock buffers and the divider load their taps as in the
    core; loaded, the pulser, sampler and lock detector do too, and else
    receivers stand in for the sampler and lock detector (the ring then runs
    some 90 ppm slower than in the core).
    """
    vdd = sim.vdd
    lines = [*ring_core(sim, band, enable_at),
             f"vhold vctrl 0 {vctrl:.6f}",
             f"vibias ibias 0 {GM_INPUT_V}",
             "* detector blocks disabled",
             "vsspd_en sspd_en 0 0"]
    used = []
    if loaded and sim.has("pulser") and sim.has("sampler"):
        lines += ["vref ref 0 0",
                  sim.instance("pulser", "pulser", en="sspd_en"),
                  sim.instance("sampler", "sampler", en="sspd_en", inp="ph0", inn="ph180",
                               holdp="samplep", holdn="samplen")]
        used += ["ph0", "ph180"]
    else:
        lines.append("vpulse pulse 0 0")
    if loaded and sim.has("lockdet"):
        lines.append(sim.instance("lockdet", "lockdet", en="sspd_en", inp="ph90", inn="ph270",
                                  latch="pulse", holdp="samplep", holdn="samplen"))
        used += ["ph90", "ph270"]
    if sim.has("outbuf") and sim.has("divider"):
        return lines + tap_loads(used, sim)
    log("the netlist has no clock buffer or divider, so receivers stand in for them "
        "and the ring runs some 300 ppm slower than in the core")
    return lines + tap_loads(used)


def ring_points(sim, name, points, stop=60e-9, settle=40e-9, top=None, enable_at=RING_ENABLE,
                loaded=True, steps=50, stopped_ok=False):
    """Frequency with vctrl held for each (band, vctrl) point, all in one ngspice run.

    The ring's frequency settles after its start (vbp's recovery, see
    ring_core), so the frequency is read from settle after the enable edge,
    or after the start when enable_at is None. top is the highest frequency
    expected, for the time step. Returns one dict a point: band, vctrl,
    frequency, the start delay after ring_en (NaN without an enable edge)
    and every rising edge of ph0 - ph180.
    """
    vdd = sim.vdd
    body = "\n".join(ring_deck(sim, points[0][0], points[0][1], enable_at, loaded))
    control = []
    for number, (band, vctrl) in enumerate(points):
        control += [f"alter vhold dc = {vctrl:.6f}"]
        control += [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        control += [tran(step_for(top or 1.0e9, steps), stop),
                    f"wrdata point{number}.txt v(ph0) v(ph180)", "destroy all"]
    folder = sim.run(name, body, control)

    results = []
    start = 0.0 if enable_at is None else enable_at
    for number, (band, vctrl) in enumerate(points):
        data = sim.wave(folder, f"point{number}.txt", ("ph0", "ph180"))
        try:
            edges = measure.crossings(data["time"], data["ph0"] - data["ph180"], 0.0, "rising",
                                      name="ph0 - ph180")
            frequency = measure.edge_frequency(edges, start + settle)
            delay = math.nan if enable_at is None else measure.start_delay(
                edges, enable_at, tolerance=0.05, settled_from=enable_at + settle)
        except measure.MeasurementError as error:
            if stopped_ok:
                log(f"{name}: band {band}, vctrl {vctrl:.3f} V: {error}")
                results.append({"band": band, "vctrl": vctrl, "frequency": 0.0,
                                "start_delay": math.nan, "edges": np.array([])})
                continue
            raise SimulationError(f"{name}: band {band}, vctrl {vctrl:.3f} V: {error}") from None
        if measure.steps_per_cycle(data["time"], frequency, start + settle) < 0.8 * steps:
            log(f"{name}: band {band} at {vctrl:.3f} V ran {frequency * 1e-6:.1f} MHz "
                f"with fewer than {steps} steps a cycle")
        results.append({"band": band, "vctrl": vctrl, "frequency": frequency,
                        "start_delay": delay, "edges": edges})
    return results


def band_search(sim, target, vctrl=None):
    """Every band at the preset voltage (mid-supply); the band nearest the target."""
    vctrl = sim.vdd / 2 if vctrl is None else vctrl
    results = ring_points(sim, "bands", [(band, vctrl) for band in range(8)], stop=16e-9,
                          settle=6e-9, enable_at=None, loaded=False, steps=30)
    at_preset = {item["band"]: item["frequency"] for item in results}
    band = min(at_preset, key=lambda code: abs(at_preset[code] - target))
    log("bands at %.3f V: %s MHz" % (vctrl, ", ".join(
        f"{code}:{at_preset[code] * 1e-6:.0f}" for code in sorted(at_preset))))
    log(f"band {band} chosen for {target * 1e-6:.0f} MHz")
    return band, at_preset


def lock_vctrl(sim, band, target, start_v, start_f, kvco_over_f=0.42, spacing=0.03,
               tries=4):
    """The vctrl that puts a band on target, and Kvco there.

    Each try runs three points spacing apart around the estimate, the ring
    started near its balance point, fits a parabola of frequency against
    vctrl and solves it for the target; a solution outside the three points
    starts another try around it. The start delay and the edges come from
    a run started by the enable edge at the lock vctrl and spacing either
    side of it. Both run at the time step of the whole-core runs, because
    at 50 steps a cycle the ring reads about 0.2 % slow, and 5 % more step
    reads it 160 ppm slower still.
    """
    estimate = start_v + (target - start_f) / (kvco_over_f * target)
    for attempt in range(tries):
        estimate = float(np.clip(estimate, 0.2 + spacing, sim.vdd - 0.2 - spacing))
        points = ring_points(sim, f"tune{attempt}",
                             [(band, estimate + k * spacing) for k in (-1, 0, 1)],
                             top=target * CORE_STEP_TOP, stop=40e-9, settle=20e-9,
                             enable_at=None, loaded=False)
        volts = np.array([p["vctrl"] for p in points])
        hertz = np.array([p["frequency"] for p in points])
        curve = np.polyfit(volts - estimate, hertz - target, 2)
        roots = np.roots(curve).real[np.isreal(np.roots(curve))] + estimate
        slopes = np.polyval(np.polyder(curve), roots - estimate)
        roots = roots[slopes > 0]
        if roots.size == 0 and attempt == 0:
            log(f"band {band}: frequency does not rise with vctrl near {estimate:.3f} V")
            estimate = coarse_vctrl(sim, band, target)
            continue
        if roots.size == 0:
            raise SimulationError(f"band {band}: frequency does not rise with vctrl "
                                  f"near {estimate:.3f} V")
        vctrl = float(roots[np.argmin(np.abs(roots - estimate))])
        kvco = float(np.polyval(np.polyder(curve), vctrl - estimate))
        log(f"band {band}: " + ", ".join(f"{f * 1e-6:.2f} MHz at {v:.3f} V"
                                         for v, f in zip(volts, hertz))
            + f"; lock {vctrl:.4f} V, Kvco {kvco * 1e-6:.1f} MHz/V")
        if volts[0] - spacing / 2 <= vctrl <= volts[-1] + spacing / 2:
            break
        if attempt == 0:
            estimate = coarse_vctrl(sim, band, target)
        else:
            estimate = vctrl
    else:
        raise SimulationError(f"band {band}: vctrl for {target * 1e-6:.1f} MHz not bracketed "
                              f"in {tries} tries")

    # start delay and edges after the enable edge
    starts = ring_points(sim, "start", [(band, vctrl + k * spacing) for k in (0, -1, 1)],
                         top=target * CORE_STEP_TOP, stop=50e-9, settle=35e-9, loaded=False)
    delays = [p["start_delay"] for p in starts]
    return {"band": band, "vctrl": vctrl, "frequency": float(target), "kvco": kvco,
            "edges": starts[0]["edges"], "start_delay": float(delays[0]),
            "start_spread": float(np.ptp(delays)),
            "tune_v": [float(v) for v in volts], "tune_hz": [float(f) for f in hertz]}


def coarse_vctrl(sim, band, target, voltages=(0.4, 0.6, 0.8, 1.0, 1.2, 1.4)):
    """vctrl for the target by interpolation on a coarse sweep of the band, for a far first guess."""
    points = ring_points(sim, "coarse", [(band, v) for v in voltages], stop=40e-9, settle=20e-9,
                         top=1.2e9, enable_at=None, loaded=False, stopped_ok=True)
    volts = np.array([p["vctrl"] for p in points])
    hertz = np.array([p["frequency"] for p in points])
    log(f"band {band} coarse: " + ", ".join(f"{f * 1e-6:.0f} MHz at {v:.1f} V"
                                            for v, f in zip(volts, hertz)))
    above = np.flatnonzero(hertz >= target)
    if above.size == 0 or above[0] == 0:
        raise SimulationError(f"band {band} does not cross {target * 1e-6:.1f} MHz between "
                              f"{volts[0]:.1f} and {volts[-1]:.1f} V")
    k = above[0]
    return float(volts[k - 1] + (target - hertz[k - 1]) * (volts[k] - volts[k - 1])
                 / (hertz[k] - hertz[k - 1]))


def lock_point(sim, ratio):
    """Band, vctrl and Kvco at ratio x 50 MHz on the ring and bias alone."""
    target = ratio * F_REF
    band, at_preset = band_search(sim, target)
    lock = lock_vctrl(sim, band, target, sim.vdd / 2, at_preset[band])
    lock["at_preset"] = at_preset
    if not WINDOW[0] <= lock["vctrl"] <= WINDOW[1]:
        log(f"lock vctrl {lock['vctrl']:.3f} V lies outside the control window")
    return lock


def tuning_curves(sim, bands=range(8), voltages=(0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)):
    """f(vctrl) of every band over the control window, one ngspice run for all.

    The ring runs without the detector's loads and for 40 ns a point, so the
    curves are a few tenths of a percent fast and serve the band search, the
    FLL and the gain table, never the lock point. Points every 0.1 V follow
    the steep foot and the flat top of each band; a point that does not rise
    above the one before (the flat top), or where the ring does not run, is
    left out, since the model's curve must rise.
    """
    points = [(band, vctrl) for band in bands for vctrl in voltages]
    curves = {}
    for item in ring_points(sim, "tuning", points, stop=40e-9, settle=20e-9, loaded=False,
                            stopped_ok=True):
        rows = curves.setdefault(str(item["band"]), [])
        if item["frequency"] <= 0 or (rows and item["frequency"] <= rows[-1][1]):
            log(f"tuning: band {item['band']} does not run or rise at {item['vctrl']:.2f} V "
                f"({item['frequency'] * 1e-6:.1f} MHz), point left out")
            continue
        rows.append([item["vctrl"], item["frequency"]])
    return curves


# Detector

def predicted_edges(lock, stop):
    """Ring rising edges at the lock vctrl: the ring-alone run's, carried on to stop."""
    edges = lock["edges"]
    period = 1.0 / lock["frequency"]
    count = int((stop - edges[-1]) / period) + 2
    return np.concatenate((edges, edges[-1] + period * np.arange(1, count + 1)))


def reference_for_lags(lock, first, lags, ref_delay=60e-12, edges=None, fit_from=40e-9):
    """Source edges that put the ring's lag at each reference pin edge near the wanted lags.

    The first edge samples near first; each later edge one reference
    period on. ref_delay is a guess of the kit buffer's delay; the lag
    that each sample really has is measured afterwards. Ring edges of an
    earlier run of the detector deck, when given, are carried on along
    their settling period in place of the ring-alone run's.
    """
    stop = first + (len(lags) + 1) * T_REF
    if edges is None:
        ring = predicted_edges(lock, stop)
    else:
        try:
            ring = detector.settling_edges(edges, fit_from, stop + T_REF)
        except detector.DetectorError as error:
            raise SimulationError(f"ring edges: {error}") from None
    rises = []
    for number, lag in enumerate(lags):
        nominal = first + number * T_REF
        nearest = ring[np.argmin(np.abs(ring - nominal))]
        rises.append(nearest - lag - ref_delay)
    return np.array(rises)


def detector_deck(sim, lock, rises, stop, gain_code, sspd_at=None, hold=True, start_v=None):
    """Ring, bias, pulser, sampler, gm pump, lock detector, filter and the disabled FLL pump.

    With hold, a source holds vctrl at the lock voltage and its current is
    the pumps' net current. Without it, the loop is closed through the
    filter from start_v. The detector is enabled at sspd_at, or throughout.
    """
    vdd = sim.vdd
    lines = [*ring_core(sim, lock["band"]), "", *reference(rises, stop, vdd), ""]
    if sspd_at is None:
        lines.append(f"vsspd_en sspd_en 0 {vdd}")
    else:
        lines.append(step_pwl("sspd_en", sspd_at, vdd))
    lines += [*bits("gain", gain_code, vdd),
              sim.instance("pulser", "pulser", en="sspd_en"),
              sim.instance("sampler", "sampler", en="sspd_en", inp="ph0", inn="ph180"),
              sim.instance("gmpump", "gmpump", en="sspd_en")]
    used = ["ph0", "ph180"]
    if sim.has("lockdet"):
        lines.append(sim.instance("lockdet", "lockdet", en="sspd_en", inp="ph90", inn="ph270",
                                  latch="pulse"))
        used += ["ph90", "ph270"]
        lines += ["xquadload quad vss vss vdd vdd quad_load sky130_fd_sc_hd__buf_1",
                  "xinwinload inwin vss vss vdd vdd inwin_load sky130_fd_sc_hd__buf_1"]
    lines += ["* filter in lock, FLL pump disabled",
              "vc1_hold c1_hold 0 0", "vpreset preset 0 0",
              sim.instance("filter", "filter", hold="c1_hold"),
              "vfll_en fll_en 0 0", "vup up 0 0", "vdn dn 0 0", "vnudge nudge 0 0",
              "vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0",
              sim.instance("fllpump", "fllpump", en="fll_en"),
              "xrefoload refo vss vss vdd vdd refo_load sky130_fd_sc_hd__buf_1"]
    if hold:
        lines.append(f"vhold vctrl 0 {lock['vctrl']:.6f}")
    else:
        lines.append(f".ic v(vctrl)={start_v:.6f}")
    return lines + tap_loads(used)


def sweep(sim, name, lock, ratio, lags, gain_code=NOMINAL_GAIN_CODE, first=10e-9,
          enable=False, steps=50, offsets=None, edges=None, ref_delay=60e-12):
    """Net charge a period into the held vctrl at each wanted lag, one period each.

    The first reference edge only wakes the detector (its hold capacitors
    start empty), so its sample is reported apart. With enable, sspd_en
    rises 1 ns after a reference edge that comes one period before the
    first sample, as the logic enables it. Edges and ref_delay go to
    reference_for_lags.
    """
    vdd = sim.vdd
    period = 1 / (ratio * F_REF)
    wanted = [0.0, *lags]
    if enable:
        first = max(first, 3e-9 + T_REF)
    if offsets is not None:
        wanted = np.array(wanted) - offsets
    rises = reference_for_lags(lock, first, wanted, ref_delay, edges)
    sspd_at = None
    if enable:
        rises = np.concatenate(([rises[0] - T_REF], rises))
        sspd_at = rises[0] + 1e-9
    stop = rises[-1] + T_REF + 0.5e-9
    body = "\n".join(detector_deck(sim, lock, rises, stop, gain_code, sspd_at=sspd_at))
    probes = ["ref", "ph0", "ph180", "pulse", "i(vhold)"]
    if sim.has("lockdet"):
        probes += ["quad", "inwin"]
    control = [tran(step_for(ratio * F_REF, steps), stop),
               "wrdata sweep.txt " + " ".join(p if p.startswith("i(") else f"v({p})"
                                               for p in probes)]
    folder = sim.run(name, body, control)
    data = sim.wave(folder, "sweep.txt", probes)
    result = analyse_sweep(data, vdd, period, rises, sspd_at, name)
    if result["lags"].size != len(wanted):
        raise SimulationError(f"{name}: {result['lags'].size} samples, {len(wanted)} placed")
    result["offsets"] = detector.wrap(result["lags"] - np.asarray(wanted), period)
    if offsets is not None:
        result["offsets"] = result["offsets"] + offsets
    return result


def analyse_sweep(data, vdd, period, rises, sspd_at, name):
    """Lag, net charge and lock detector flags of each sample in a sweep's waveforms."""
    time = data["time"]
    try:
        pins = measure.crossings(time, data["ref"], vdd / 2, "rising", name="ref")
        ring = measure.crossings(time, data["ph0"] - data["ph180"], 0.0, "rising",
                                 name="ph0 - ph180")
        if sspd_at is not None:
            pins = pins[pins > sspd_at]
        if pins.size < 3:
            raise detector.DetectorError(f"only {pins.size} reference edges at the pin")
        ends = np.concatenate((pins[1:], [pins[-1] + T_REF])) - 0.5e-9
        charges = detector.charge_per_period(time, data["i(vhold)"],
                                             np.concatenate(([pins[0] - 0.5e-9], ends)))
        lags = detector.sample_lags(pins, ring, period)
        if np.any(~np.isfinite(lags)):
            raise detector.DetectorError("a sample has no ring edge on one side")
        rises_p = measure.crossings(time, data["pulse"], vdd / 2, "rising", name="pulse")
        falls_p = measure.crossings(time, data["pulse"], vdd / 2, "falling", name="pulse")
        delay, width = detector.pulse_timing(pins, rises_p, falls_p)
    except (measure.MeasurementError, detector.DetectorError) as error:
        raise SimulationError(f"{name}: {error}") from None
    result = {"pins": pins, "lags": lags, "charges": charges, "ring_edges": ring,
              "pulse_delay": delay, "pulse_width": width,
              "ref_delay": float(np.median(pins - rises[-pins.size:]))}
    if "quad" in data:
        read_at = pins + T_REF - 1.0e-9
        result["quad"] = np.interp(read_at, time, data["quad"]) > vdd / 2
        result["inwin"] = np.interp(read_at, time, data["inwin"]) > vdd / 2
    for lag, charge in zip(lags, charges):
        log(f"{name}: lag {lag * 1e12:+7.1f} ps, net charge {charge * 1e15:+8.3f} fC")
    return result


def extended(offsets, count):
    """Lag offsets of a sweep carried on to count samples along their last trend."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size >= count:
        return offsets[:count]
    trend = offsets[-1] - offsets[-2] if offsets.size > 1 else 0.0
    more = offsets[-1] + trend * np.arange(1, count - offsets.size + 1)
    return np.concatenate((offsets, more))


def probe_zero(sim, lock, ratio, gain_code=NOMINAL_GAIN_CODE, probe=3):
    """Rough lock lag from a few samples placed at zero lag, with the held sweep that gave it.

    The samples land where the ring's settling puts them; the pumped
    sample of least charge is carried to zero along the measured slope
    (detector.zero_estimate). The wake sample is left out, since it pumps
    next to nothing wherever it lands.
    """
    period = 1 / (ratio * F_REF)
    result = sweep(sim, "probe", lock, ratio, np.zeros(probe), gain_code)
    centre = detector.zero_estimate(result["lags"][1:], result["charges"][1:], period)
    log(f"probe: lock lag near {centre * 1e12:+.0f} ps")
    return {"static_s": centre, "sweep": result}


def static_error(sim, lock, ratio, gain_code=NOMINAL_GAIN_CODE, lags_ps=(-75, -25, 25, 75),
                 hold=2, probe=3, linear_range=110e-12, attempts=3, recentre=30e-12):
    """Lag of zero net charge a period (the lock point), from a few lags around it.

    Each sample's charge depends on the lag of the one before it through
    the hold capacitors, so the lags rise, each is held for hold periods
    and only the last of each hold is fitted. They are placed on the ring
    edges of a probe with every edge placed for zero lag, since the ring's
    period settles the same way in every run of the deck. A sweep that
    does not bracket the zero moves to the zero that all samples so far
    bracket, or else to an estimate from its own; after attempts sweeps a
    pass round the whole period looks for the bracket. A zero more than
    recentre from the sweep's centre is swept again around it while
    attempts last, because the charge bends away from the zero and the
    fitted gain depends on where the lags lie.
    """
    period = 1 / (ratio * F_REF)
    lags = np.repeat(np.sort(np.array(lags_ps) * 1e-12), hold)
    first = probe_zero(sim, lock, ratio, gain_code, probe)
    held = first["sweep"]
    centre = first["static_s"]
    seen_lags, seen_charges = list(held["lags"][1:]), list(held["charges"][1:])
    for attempt in range(attempts + 1):
        if attempt == attempts:
            log("static: passing round the whole period")
            whole = sweep(sim, "static_pass", lock, ratio,
                          centre + detector.sweep_plan(period, 50e-12, 50e-12, 200e-12, 1),
                          gain_code, edges=held["ring_edges"], ref_delay=held["ref_delay"])
            seen_lags += list(whole["lags"][1:])
            seen_charges += list(whole["charges"][1:])
            centre = detector.rising_bracket(seen_lags, seen_charges, period, centre)
            if centre is None:
                raise SimulationError(f"static: {error}; the net charge rises through zero "
                                      "nowhere over the whole period")
        log(f"static: sweeping around {centre * 1e12:+.0f} ps")
        result = sweep(sim, f"static{attempt}", lock, ratio, centre + lags, gain_code,
                       edges=held["ring_edges"], ref_delay=held["ref_delay"])
        seen_lags += list(result["lags"][1:])
        seen_charges += list(result["charges"][1:])
        lags_m, charges = result["lags"][hold::hold], result["charges"][hold::hold]
        try:
            zero, slope = detector.lock_zero(lags_m, charges, linear_range)
            if abs(zero - centre) <= recentre or attempt >= attempts - 1:
                break
            log(f"static: zero {zero * 1e12:+.1f} ps lies off the sweep's centre")
            centre = zero
        except detector.DetectorError as failure:
            error = failure
            if attempt == attempts:
                raise SimulationError(f"static: {error}") from None
            bracket = detector.rising_bracket(seen_lags, seen_charges, period, centre)
            centre = bracket if bracket is not None else detector.zero_estimate(
                lags_m, charges, period)
    log(f"static: lock point {zero * 1e12:+.2f} ps, charge gain {slope * 1e3:.4f} fC/ps")
    return {"static_s": zero, "gain_c_per_s": slope, "sweep": result}


def characteristic(sim, lock, ratio, static, gain_code=NOMINAL_GAIN_CODE, near=150e-12,
                   fine=15e-12, coarse=250e-12, lead=1, checked=True):
    """Net charge a period, quad and inwin over a whole ring period, with timing and first pulse.

    Each sample's charge depends on what the previous sample left on the
    hold capacitors, so the lags rise in one pass round the period
    (detector.sweep_plan), in steps of fine within near of the static zero.
    The ring edges are placed from the static sweep's run, whose ring
    period settles the same way. The wake sample is first_pulse_c and the
    first pumped sample first_pumped_c; neither, nor any lead sample, is on
    the curve, which is checked against the static sweep (static_error's
    result at the same ratio and code).
    """
    period = 1 / (ratio * F_REF)
    held = static["sweep"]
    try:
        offsets = detector.sweep_plan(period, near, fine, coarse, lead)
    except detector.DetectorError as error:
        raise SimulationError(f"characteristic: {error}") from None
    result = sweep(sim, "characteristic", lock, ratio, static["static_s"] + offsets, gain_code,
                   enable=True, edges=held["ring_edges"], ref_delay=held["ref_delay"])

    # curve without the wake and lead samples, checked
    keep = slice(1 + lead, None)
    failed = None
    try:
        lags, charges = detector.characteristic(result["lags"][keep], result["charges"][keep],
                                                period)
    except detector.DetectorError as error:
        raise SimulationError(f"characteristic: {error}") from None
    try:
        zero, slope = detector.check_characteristic(lags, charges, period, static["static_s"],
                                                    static["gain_c_per_s"])
        log(f"characteristic: zero {zero * 1e12:+.2f} ps, "
            f"{(zero - static['static_s']) * 1e12:+.2f} ps from the static zero; slope "
            f"{slope * 1e3:.4f} fC/ps, {slope / static['gain_c_per_s']:.3f} times the static gain")
    except detector.DetectorError as error:
        if checked:
            raise SimulationError(f"characteristic: {error}") from None
        failed, zero, slope = f"characteristic: {error}", math.nan, math.nan
    out = {"check_failed": failed, "lag_s": lags, "charge_c": charges, "first_pulse_c": float(result["charges"][0]),
           "first_pumped_c": float(result["charges"][1]), "zero_s": zero, "slope_c_per_s": slope,
           "pulse_delay_s": result["pulse_delay"], "pulse_width_s": result["pulse_width"],
           "sweep": result}
    if "quad" in result:
        sort = np.argsort(detector.wrap(result["lags"][keep], period))
        out["quad"] = result["quad"][keep][sort]
        out["inwin"] = result["inwin"][keep][sort]
    return out


# Spur

def spur(sim, lock, ratio, static, gain_code=NOMINAL_GAIN_CODE, periods=10, measured=6,
         steps=50, guard=2e-9):
    """Control ripple at 50 MHz in a closed loop started at the lock point, and the kick step.

    The kick step is fitted on the held sweep, where vctrl carries no
    ripple. The closed run starts with vctrl at the lock voltage and the
    reference at the lock lag; its last measured periods give V1.
    """
    target = ratio * F_REF
    held = static["sweep"]
    samples = held["pins"][1:]
    edges = held["ring_edges"]
    try:
        dt_k = detector.edge_step(edges[edges > held["pins"][0] + guard], samples, guard)
    except detector.DetectorError as error:
        raise SimulationError(f"spur: {error}") from None

    first = 10e-9
    lags = static["static_s"] - extended(held["offsets"], periods)
    rises = reference_for_lags(lock, first, lags)
    stop = rises[-1] + T_REF
    body = "\n".join(detector_deck(sim, lock, rises, stop, gain_code, hold=False,
                                   start_v=lock["vctrl"]))
    control = [tran(step_for(target, steps), stop), "wrdata spur.txt v(ref) v(ph0) v(ph180) v(vctrl)"]
    folder = sim.run("spur", body, control)
    data = sim.wave(folder, "spur.txt", ("ref", "ph0", "ph180", "vctrl"))
    try:
        pins = measure.crossings(data["time"], data["ref"], sim.vdd / 2, "rising", name="ref")
        ring = measure.crossings(data["time"], data["ph0"] - data["ph180"], 0.0, "rising",
                                 name="ph0 - ph180")
        start = pins[-measured - 1] - 0.5e-9
        v1 = detector.fourier_amplitude(data["time"], data["vctrl"], F_REF, start, measured)
        lags = detector.sample_lags(pins, ring, 1 / target)
        spur_dbc = detector.spur_dbc(lock["kvco"], v1, F_REF, target, dt_k)
    except (measure.MeasurementError, detector.DetectorError) as error:
        raise SimulationError(f"spur: {error}") from None
    log("spur: closed-loop lags " + " ".join(f"{lag * 1e12:+.1f}" for lag in lags) + " ps")
    log(f"spur: V1 {v1 * 1e3:.3f} mV, kick step {dt_k * 1e12:+.3f} ps, "
        f"Kvco {lock['kvco'] * 1e-6:.1f} MHz/V, spur {spur_dbc:.1f} dBc")
    return {"spur_dbc": spur_dbc, "v1_v": v1, "dt_k_s": dt_k,
            "drift_v": float(data["vctrl"][-1] - data["vctrl"][0]), "lags": lags}


# Filter, standby and start

def filter_values(sim, vctrl=None):
    """R, C1 and C2 fitted to the filter's admittance at the corner, vctrl held (mid-supply)."""
    try:
        return {key: number for key, number in passives.measure_filter(sim, vctrl).items()
                if key != "misfit"}
    except passives.PassivesError as error:
        raise SimulationError(f"filter: {error}") from None


def filter_droop(sim, lock, length=1e-6, settle=50e-9):
    """Drift of vctrl over length in standby: filter held, bias on, ring and pumps off.

    vctrl starts at the lock voltage; c1_hold is high from the start, so
    the filter's capacitors float with the pumps' and the switch's leakage.
    The rate is read on the filter's side of the hold switch.
    """
    vdd = sim.vdd
    values = detector.filter_nodes(sim.netlist_text)
    stop = settle + length + 10e-9
    body = "\n".join([
        *ring_core(sim, lock["band"], enable_at=stop + 1e-9),
        "vsspd_en sspd_en 0 0", *bits("gain", NOMINAL_GAIN_CODE, vdd),
        f"vholdp holdp 0 {vdd / 2}", f"vholdn holdn 0 {vdd / 2}", "vpulse pulse 0 0",
        sim.instance("gmpump", "gmpump", en="sspd_en"),
        "vfll_en fll_en 0 0", "vup up 0 0", "vdn dn 0 0", "vnudge nudge 0 0",
        "vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0",
        sim.instance("fllpump", "fllpump", en="fll_en"),
        f"vc1_hold c1_hold 0 {vdd}", "vpreset preset 0 0",
        sim.instance("filter", "filter", hold="c1_hold"),
        *tap_loads(),
        f".ic v(vctrl)={lock['vctrl']:.6f} " + " ".join(
            f"v(xfilter.{node})={lock['vctrl']:.6f}" for node in values)])
    # A current tolerance of 10 fA still resolves picoampere leakage. At 1 fA the first step at
    # ff_1v89_m40C, ratio 8, with the extracted ring, stopped with a time step too small.
    control = ["option reltol=1e-6 abstol=1e-14 chgtol=1e-17",
               tran(1e-9, stop), "wrdata droop.txt " + " ".join(
                   f"v(xfilter.{node})" for node in values)]
    folder = sim.run("droop", body, control)
    names = [f"xfilter.{node}" for node in values]
    data = sim.wave(folder, "droop.txt", names)
    try:
        rate = detector.droop(data["time"], data[names[0]], settle, length)
    except detector.DetectorError as error:
        raise SimulationError(f"droop: {error}") from None
    log(f"droop: {rate:.4g} V/s on the held filter node")
    return rate


# Model inputs

def filter_inputs(sim, lock):
    values = filter_values(sim, lock["vctrl"])
    values["droop_v_per_s"] = filter_droop(sim, lock)
    return values


def simulator_from_environment(scratch=None):
    """A simulator on the sign-off tool's header, netlist and folder."""
    try:
        folder = Path(scratch or os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SimulationError(f"environment variable {error.args[0]} is not set") from None
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    seed = os.environ.get("SIGNOFF_SEED")
    return Simulator(folder, header, netlist, vdd, int(seed) if seed not in (None, "") else None)


# Helper loop

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(text):
    """Every `name = number` line of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def deck_figures(sim, name, deck, wanted):
    """Run one of the project's plain decks on this corner and read the figures it prints."""
    lines = Path(deck).read_text().splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    folder = sim.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "bench_cells.spice").write_text(
        kit_cells([sim.netlist_text, body]) or "* no kit cells\n")
    text = "\n".join([f"* {name}", f".include {sim.header.resolve()}",
                      f".include {sim.netlist.resolve()}", ".include bench_cells.spice",
                      body, ".end"])
    (folder / f"{name}.sp").write_text(text + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log_text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode})")
    check_log(log_text, name)
    figures = printed_figures(log_text)
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise SimulationError(f"{name}: the deck printed no {', '.join(missing)}")
    return figures


def fll_pump_currents(sim, vctrl):
    """Up, down and nudge currents of the FLL pump into a held vctrl, at each current code.

    A pump with the ports fcode0 and fcode1 is read at codes 0 to 3, its code
    bits set by sources named after those ports; a pump without them has one
    current, which stands for every code. up_a and dn_a hold four currents.
    """
    vdd = sim.vdd
    ports = subckt_ports(sim.netlist_text, "fllpump") or []
    coded = {"fcode0", "fcode1"} <= set(ports)
    sources = ["vfcode0 fcode0 0 0", "vfcode1 fcode1 0 0"] if coded else []
    body = "\n".join([*supplies(vdd), f"vhold vctrl 0 {vctrl:.6f}",
                      f"vfll_en fll_en 0 {vdd}", "vup up 0 0", "vdn dn 0 0",
                      "vnudge nudge 0 0", *sources,
                      sim.instance("fllpump", "fllpump", en="fll_en")])
    control = []
    for code in range(4 if coded else 1):
        if coded:
            control += [f"alter vfcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(2)]
        control += [f"alter vup dc = {vdd}", "alter vdn dc = 0", "op",
                    f"let up{code}_a = i(vhold)", f"print up{code}_a",
                    "alter vup dc = 0", f"alter vdn dc = {vdd}", "op",
                    f"let dn{code}_a = -i(vhold)", f"print dn{code}_a"]
    control += ["alter vdn dc = 0", "alter vfll_en dc = 0", f"alter vnudge dc = {vdd}", "op",
                "let nudge_a = i(vhold)", "print nudge_a"]
    folder = sim.run("fllpump", body, control)
    figures = printed_figures((folder / "fllpump.log").read_text())
    names = [f"{way}{code}_a" for code in range(4 if coded else 1) for way in ("up", "dn")]
    missing = [name for name in names + ["nudge_a"] if name not in figures]
    if missing:
        raise SimulationError(f"fllpump: {', '.join(missing)} not printed")
    for name in names + ["nudge_a"]:
        if figures[name] <= 0:
            raise SimulationError(f"fllpump: {name} is {figures[name]:.3g} A, the wrong sign")
    counts = range(4) if coded else [0] * 4
    result = {"up_a": [figures[f"up{code}_a"] for code in counts],
              "dn_a": [figures[f"dn{code}_a"] for code in counts],
              "nudge_a": figures["nudge_a"], "coded": coded}
    log("fllpump: " + ", ".join(f"code {code} up {up * 1e6:.2f} down {dn * 1e6:.2f} uA"
                                 for code, (up, dn) in enumerate(zip(result["up_a"], result["dn_a"])))
        + f", nudge {result['nudge_a'] * 1e9:.1f} nA" + ("" if coded else ", pump without a code"))
    return result


def divider_delay(sim, lock, ratio, periods=3):
    """Delay from the ring's ph90 - ph270 rising crossing to the divided clock's rising edge."""
    vdd = sim.vdd
    stop = RING_ENABLE + 40e-9 + periods * T_REF
    body = "\n".join([*ring_core(sim, lock["band"]), f"vhold vctrl 0 {lock['vctrl']:.6f}",
                      step_pwl("div_en", RING_ENABLE + 30e-9, vdd),
                      f"vratio12 ratio12 0 {vdd if ratio == 12 else 0}",
                      sim.instance("divider", "divider", en="div_en", inp="ph90", inn="ph270",
                                   out="div_clk"),
                      "xdivload div_clk vss vss vdd vdd div_load sky130_fd_sc_hd__buf_1",
                      *tap_loads(["ph90", "ph270"])])
    control = [tran(step_for(lock["frequency"]), stop),
               "wrdata divider.txt v(ph90) v(ph270) v(div_clk)"]
    folder = sim.run("divider", body, control)
    data = sim.wave(folder, "divider.txt", ("ph90", "ph270", "div_clk"))
    try:
        ring = measure.crossings(data["time"], data["ph90"] - data["ph270"], 0.0, "rising",
                                 name="ph90 - ph270")
        divided = measure.crossings(data["time"], data["div_clk"], vdd / 2, "rising",
                                    name="div_clk")
    except measure.MeasurementError as error:
        raise SimulationError(f"divider: {error}") from None
    divided = divided[divided > RING_ENABLE + 30e-9 + T_REF]
    if divided.size == 0:
        raise SimulationError("divider: no divided edge after its first period")
    delays = [edge - ring[ring < edge][-1] for edge in divided]
    log(f"divider: delay {np.mean(delays) * 1e12:.0f} ps")
    return float(np.mean(delays))


def fll_pump_inputs(sim, vctrl, fcode=0):
    """The helper pump's mean up and down current at each code and its nudge, as the model takes them.

    icp_a is the current at fcode, the code that the logic's table gives for
    the band measured (code 0 when the caller does not know it).
    """
    if fcode != int(fcode) or not 0 <= int(fcode) <= 3:
        raise SimulationError(f"fllpump: current code must be 0 to 3, not {fcode!r}")
    currents = fll_pump_currents(sim, vctrl)
    codes = [(up + dn) / 2 for up, dn in zip(currents["up_a"], currents["dn_a"])]
    return {"icp_a": codes[int(fcode)], "icp_codes_a": codes, "fcode": int(fcode),
            "nudge_a": currents["nudge_a"]}


def fll_inputs(sim, lock, ratio, pfd_deck, fcode=0):
    """The helper loop's pump currents, dead zone and divider delay for the model."""
    inputs = fll_pump_inputs(sim, lock["vctrl"], fcode)
    zone_ns = deck_figures(sim, "pfd", pfd_deck, ["dead_zone_ns"])["dead_zone_ns"]
    inputs["dead_zone_s"] = zone_ns * 1e-9
    inputs["divider_delay_s"] = divider_delay(sim, lock, ratio)
    return inputs


HOLD_COMMON_V = 0.3  # the sampler's held common mode, about 0.3 V at every corner


def gm_code_charges(sim, vctrl, step=0.03, common=None):
    """Relative output current of the gm pump at codes 0 to 7, from DC points.

    Each code is read at +step and -step of differential input about the
    held common mode and the two are subtracted, so the pump's own offset
    drops out.
    """
    vdd = sim.vdd
    common = HOLD_COMMON_V if common is None else common
    body = "\n".join([*supplies(vdd), f"vhold vctrl 0 {vctrl:.6f}", f"ven en 0 {vdd}",
                      f"vpulse pulse 0 {vdd}", *bits("gain", 0, vdd),
                      f"vholdp holdp 0 {common + step / 2:.6f}",
                      f"vholdn holdn 0 {common - step / 2:.6f}",
                      sim.instance("bias", "bias", en="en", vctrl="vbiasctrl"),
                      f"vbiasctrl vbiasctrl 0 {vctrl:.6f}",
                      sim.instance("gmpump", "gmpump", en="en")])
    control = []
    for code in range(8):
        control += [f"alter vgain{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
        control += [f"alter vholdp dc = {common + step / 2:.6f}",
                    f"alter vholdn dc = {common - step / 2:.6f}", "op",
                    f"let plus{code} = i(vhold)", f"print plus{code}",
                    f"alter vholdp dc = {common - step / 2:.6f}",
                    f"alter vholdn dc = {common + step / 2:.6f}", "op",
                    f"let minus{code} = i(vhold)", f"print minus{code}"]
    folder = sim.run("gmcodes", body, control)
    figures = printed_figures((folder / "gmcodes.log").read_text())
    try:
        currents = np.array([figures[f"plus{code}"] - figures[f"minus{code}"]
                             for code in range(8)])
    except KeyError as missing:
        raise SimulationError(f"gmcodes: {missing.args[0]} not printed") from None
    currents = np.abs(currents)
    if np.any(np.diff(currents) <= 0):
        raise SimulationError("gmcodes: the pump current does not rise with the code: " +
                              ", ".join(f"{current * 1e9:.1f}" for current in currents) + " nA")
    log("gmcodes: " + ", ".join(f"{current / currents[4]:.3f}" for current in currents))
    return currents


def gm_code_figures(sim, vctrl, step=0.03):
    """Worst step between adjacent gain codes and the span of code 7 over code 0, from DC points."""
    try:
        return detector.code_steps(gm_code_charges(sim, vctrl, step))
    except detector.DetectorError as error:
        raise SimulationError(f"gmcodes: {error}") from None


def gm_zero(sim, vctrl, codes=range(8), common=HOLD_COMMON_V, span=0.06, points=13):
    """Held difference at which the gm pump's output current is zero, pulse held high, per code.

    DC points, so this is the pump's static zero; the worst over the codes is the figure.
    The current into the holding source rises with the held difference, as the
    detector's net charge rises with the lag.
    """
    vdd = sim.vdd
    differences = np.linspace(-span, span, points)
    body = "\n".join([*supplies(vdd), f"vhold vctrl 0 {vctrl:.6f}", f"ven en 0 {vdd}",
                      f"vpulse pulse 0 {vdd}", *bits("gain", 0, vdd),
                      f"vholdp holdp 0 {common:.6f}", f"vholdn holdn 0 {common:.6f}",
                      sim.instance("bias", "bias", en="en", vctrl="vbiasctrl"),
                      f"vbiasctrl vbiasctrl 0 {vctrl:.6f}",
                      sim.instance("gmpump", "gmpump", en="en")])
    control = []
    for code in codes:
        control += [f"alter vgain{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
        for number, difference in enumerate(differences):
            control += [f"alter vholdp dc = {common + difference / 2:.6f}",
                        f"alter vholdn dc = {common - difference / 2:.6f}", "op",
                        f"let z{code}_{number} = i(vhold)", f"print z{code}_{number}"]
    folder = sim.run("gmzero", body, control)
    figures = printed_figures((folder / "gmzero.log").read_text())
    zeros = {}
    for code in codes:
        try:
            current = [figures[f"z{code}_{number}"] for number in range(points)]
            zeros[code] = detector.rising_zero(differences, current)
        except KeyError as missing:
            raise SimulationError(f"gmzero: {missing.args[0]} not printed") from None
        except detector.DetectorError as error:
            raise SimulationError(f"gmzero: code {code}: {error}") from None
    log("gmzero: " + ", ".join(f"code {code} {zero * 1e3:+.2f} mV" for code, zero in zeros.items()))
    return zeros


LATCH_AT = 2.0e-9  # the pulser's pump pulse, and so the lock detector's latch, after the hold edge


def window_edges(sim, common=HOLD_COMMON_V, span=0.3, step=0.005, period=T_REF):
    """Held differences at which the lock detector's inwin falls, low and high, lockdet alone.

    The held difference ramps from -span to +span by step a reference
    period; the sampling clock and the latch pulse come through kit buffers
    with the pulser's timing (hold from the period's start, a 2 ns latch
    2 ns later), the tap inputs parked. Each period's flag belongs to the
    difference at the end of its latch pulse, when the comparators decide.
    """
    vdd = sim.vdd
    count = int(round(2 * span / step)) + 1
    start = 2 * period
    stop = start + count * period
    slope = step / period
    decided = start + np.arange(count) * period + LATCH_AT + 2.1e-9
    differences = -span + slope * (decided - start)
    hold_p = [(0.0, common - span / 2), (start, common - span / 2),
              (stop, common - span / 2 + slope * (stop - start) / 2)]
    hold_n = [(at, 2 * common - level) for at, level in hold_p]

    def pwl(name, points):
        return f"v{name} {name} 0 PWL(" + " ".join(f"{at * 1e9:.4f}n {level:.6f}"
                                                   for at, level in points) + ")"

    body = "\n".join([*supplies(vdd), f"ven en 0 {vdd}", f"vinp inp 0 {vdd}", "vinn inn 0 0",
                      pwl("holdp", hold_p), pwl("holdn", hold_n), f"vsampsrc sampsrc 0 PULSE({vdd} 0 {start * 1e9:.4f}n {EDGE * 1e9:.4f}n "
                      f"{EDGE * 1e9:.4f}n {(period / 2 - EDGE) * 1e9:.4f}n {period * 1e9:.4f}n)",
                      "xsamp sampsrc vss vss vdd vdd samp sky130_fd_sc_hd__buf_2",
                      "xsampb samp vss vss vdd vdd sampb sky130_fd_sc_hd__inv_1",
                      f"vlatchsrc latchsrc 0 PULSE(0 {vdd} {(start + LATCH_AT) * 1e9:.4f}n {EDGE * 1e9:.4f}n "
                      f"{EDGE * 1e9:.4f}n {(2e-9 - EDGE) * 1e9:.4f}n {period * 1e9:.4f}n)",
                      "xlatch latchsrc vss vss vdd vdd latch sky130_fd_sc_hd__buf_2",
                      sim.instance("lockdet", "lockdet"),
                      "xinwinload inwin vss vss vdd vdd inwin_load sky130_fd_sc_hd__buf_1",
                      "xquadload quad vss vss vdd vdd quad_load sky130_fd_sc_hd__buf_1"])
    control = [tran(25e-12, stop), "wrdata window.txt v(inwin)"]
    folder = sim.run("window", body, control)
    data = sim.wave(folder, "window.txt", ["inwin"])
    read_at = start + np.arange(count) * period + period / 2 - 1e-9
    flags = np.interp(read_at, data["time"], data["inwin"]) > vdd / 2
    try:
        low, high = detector.window_edges(differences, flags)
    except detector.DetectorError as error:
        raise SimulationError(f"window: {error}") from None
    log(f"window: inwin from {low * 1e3:+.1f} to {high * 1e3:+.1f} mV of held difference")
    return low, high
