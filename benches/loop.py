"""Closed-loop lock bench"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
T_RING = 10e-9
T_START = 120e-9
T_COARSE = 70e-9
T_RUN = 2e-6
TUNE_CYCLES = 3
SEARCH_RUNS = 8
STEP_PS = 80.0
LOCK_CROSSINGS = ("rising", "falling")
EDGE = 100e-12
CORE_PORTS = ("vdd vss ref bias_en ring_en div_en sspd_en fll_en ratio12 band0 band1 band2 "
              "preset c1_hold pfd_clear clk_cmd clk_dqs div_clk seen vctrl")
PROBES = ("ref", "x1.ph0", "x1.ph180", "vctrl")
BENCH_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    """A simulation of the bench failed or gave no usable waveform."""


def log(text):
    print(f"[loop] {text}", file=sys.stderr, flush=True)


def kit_cells(names, netlist):
    """The kit's subcircuits of the bench's own buffers that the netlist lacks."""
    have = Path(netlist).read_text().lower()
    wanted = [name for name in names if f".subckt {name} " not in have]
    if not KIT_CELLS.is_file():
        raise BenchError(f"kit cell library {KIT_CELLS} not found")
    blocks, keep = [], False
    for line in KIT_CELLS.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            keep = words[1] in wanted
        if keep:
            blocks.append(line)
        if words[:1] and words[0].lower() == ".ends":
            keep = False
    found = {line.split()[1] for line in blocks if line.lower().startswith(".subckt")}
    if set(wanted) - found:
        raise BenchError(f"kit cells {sorted(set(wanted) - found)} not in {KIT_CELLS}")
    return "\n".join(blocks) + "\n"


def source_to_pin_ps(reference_edges, first_edge):
    """Delay from the start of the source's rising edges to the reference pin, in ps."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size == 0:
        raise BenchError("no reference edge at the pin")
    late = (reference_edges - first_edge) % T_REF
    return float(np.mean(np.where(late > T_REF / 2, late - T_REF, late))) * 1e12


def fit_lock_point(points):
    """Charge gain (fC/ps) and zero-charge phase (ps) from two (phase ps, charge fC) points."""
    (error_a, charge_a), (error_b, charge_b) = sorted(points)
    if error_b - error_a < 1.0:
        raise BenchError(f"charge measured at {error_a:.1f} and {error_b:.1f} ps, too close to fit")
    gain = (charge_b - charge_a) / (error_b - error_a)
    if gain <= 0:
        return gain, None
    return gain, error_a - charge_a / gain


def reference_source(first_edge, stop, vdd, edge=EDGE):
    """PWL points of a 50 MHz square wave whose rising edges start at first_edge."""
    first_edge = first_edge % T_REF
    points = [(0.0, 0.0)]
    start = first_edge - T_REF
    while start < stop:
        for at, level in ((start, 0.0), (start + edge, vdd),
                          (start + T_REF / 2, vdd), (start + T_REF / 2 + edge, 0.0)):
            if at > points[-1][0]:
                points.append((at, level))
        start += T_REF
    return " ".join(f"{at * 1e9:.6f}n {level:g}" for at, level in points)


class Core:
    """One corner's core, simulated in its own folder."""

    def __init__(self, folder, header, netlist, vdd, ratio):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.ratio = ratio
        self.runs = 0
        self.cpu_s = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "bench_cells.spice").write_text(kit_cells(BENCH_CELLS, netlist))
        (self.folder / ".spiceinit").write_text(
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def deck(self, band, first_edge, stop, force=None, start_v=None, probes=PROBES):
        """A deck of the core with its ports tied, the reference and the output loads."""
        vdd = self.vdd
        step = 1 / (self.ratio * F_REF) / 50
        bits = [(band >> k) & 1 for k in range(3)]
        ring_ramp = f"PWL(0 0 {T_RING * 1e9:.3f}n 0 {T_RING * 1e9 + 0.1:.3f}n {vdd})"
        sspd_ramp = f"PWL(0 0 {T_START * 1e9:.3f}n 0 {T_START * 1e9 + 0.1:.3f}n {vdd})"
        lines = [
            f"* loop bench, ratio {self.ratio}, band {band}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice' / 'pll_core.sp'}",
            ".include bench_cells.spice",
            f"vdd vdd 0 {vdd}",
            "vss vss 0 0",
            "",
            "* reference through a kit buffer",
            f"vrefsrc refsrc 0 PWL({reference_source(first_edge, stop, vdd)})",
            "xrefbuf refsrc vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
            "",
            "* control pins tied at the core",
            f"vbias_en bias_en 0 {vdd}",
            f"vring_en ring_en 0 {ring_ramp}",
            f"vsspd_en sspd_en 0 {sspd_ramp}",
            f"vdiv_en div_en 0 {vdd}",
            "vfll_en fll_en 0 0",
            f"vratio12 ratio12 0 {vdd if self.ratio == 12 else 0}",
        ]
        lines += [f"vband{k} band{k} 0 {vdd * bit}" for k, bit in enumerate(bits)]
        lines += [
            "vpreset preset 0 0",
            f"vc1_hold c1_hold 0 {vdd if force is not None else 0}",
            "vpfd_clear pfd_clear 0 0",
            f"x1 {CORE_PORTS} pll_core",
            "",
            "* output loads",
            "ccmd clk_cmd 0 100f",
            "xcmdload clk_cmd vss vss vdd vdd cmd_load sky130_fd_sc_hd__clkbuf_4",
            "cdqs clk_dqs 0 100f",
            "xdqsload clk_dqs vss vss vdd vdd dqs_load sky130_fd_sc_hd__clkbuf_4",
            "xdivload div_clk vss vss vdd vdd div_load sky130_fd_sc_hd__buf_1",
            "xseenload seen vss vss vdd vdd seen_load sky130_fd_sc_hd__buf_1",
        ]
        if force is not None:
            lines += ["", "* vctrl held for tuning, with the filter isolated",
                      f"vforce vforce 0 {force:.6f}", "rforce vforce vctrl 10"]
        if start_v is not None:
            lines += ["", f".ic v(vctrl)={start_v:.6f}"]
        names = " ".join(f"v({p})" for p in probes)
        if force is not None:
            names += " i(vforce)"
        lines += [
            "",
            ".options method=trap",
            f".tran {step * 1e12:.3f}p {stop * 1e9:.3f}n 0 {step * 1e12:.3f}p",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata wave.txt {names}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, name, deck):
        """Run one deck and return its waveform file."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        wave = self.folder / "wave.txt"
        if wave.exists():
            wave.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_s += cpu
        self.runs += 1
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not wave.exists():
            raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), "
                             f"see {self.folder / (name + '.log')}")
        for line in (result.stdout + result.stderr).splitlines():
            text = line.lower()
            if ("error" in text and "warning" not in text) or "non-existent" in text:
                raise BenchError(f"{name}: ngspice reported '{line.strip()}'")
        target = self.folder / f"{name}.txt"
        wave.replace(target)
        log(f"{name}: {cpu:.1f} s CPU")
        return target

    def coarse(self, name, band, vctrl):
        """Frequency with vctrl held, from a short run for the band search."""
        stop = T_RING + T_COARSE
        wave = self.run(name, self.deck(band, 0.0, stop, force=vctrl))
        data = measure.read_wrdata(wave, ("x1.ph0", "x1.ph180"))
        found = measure.crossings(data["time"], data["x1.ph0"] - data["x1.ph180"], 0.0,
                                  "rising", name="ph0 - ph180")
        edges = found[found >= stop - T_COARSE / 2]
        if edges.size < 3:
            raise BenchError(f"{name}: ring did not oscillate at vctrl {vctrl:.3f} V")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def tune(self, name, band, vctrl, first_edge=0.0):
        """Frequency, ring edges, phase and pump charge with vctrl held."""
        settled_from = T_START + T_REF
        stop = settled_from + TUNE_CYCLES * T_REF
        wave = self.run(name, self.deck(band, first_edge, stop, force=vctrl))
        data = measure.read_wrdata(wave, ("ref", "x1.ph0", "x1.ph180", "i(vforce)"))
        time = data["time"]
        differential = data["x1.ph0"] - data["x1.ph180"]
        reference = measure.crossings(time, data["ref"], self.vdd / 2, "rising", name="ref")
        edges, errors = {}, {}
        for direction in measure.DIRECTIONS:
            found = measure.crossings(time, differential, 0.0, direction, name="ph0 - ph180")
            edges[direction] = found[found >= settled_from]
            if edges[direction].size < 3:
                raise BenchError(f"{name}: ring did not oscillate at vctrl {vctrl:.3f} V")
            at, error = measure.phase_errors(reference[reference >= settled_from], found)
            errors[direction] = float(np.mean(error))
        settled = edges["falling"]
        frequency = (settled.size - 1) / (settled[-1] - settled[0])

        buffer_ps = source_to_pin_ps(reference, first_edge)

        # pump charge per period from the holding source
        window = time >= settled_from
        charge = np.trapezoid(data["i(vforce)"][window], time[window]) / TUNE_CYCLES
        return {"frequency": frequency, "ring_edges": edges, "error_ps": errors,
                "charge_fc": charge * 1e15, "buffer_ps": buffer_ps}


def find_lock_point(core, target, band=None, vctrl=None):
    """Band and vctrl that put the ring on target, and the static phase offset."""
    if band is not None and vctrl is not None:
        result = core.tune("given", band, vctrl)
        log(f"band {band}, vctrl {vctrl:.5f} V given: {result['frequency'] * 1e-6:.4f} MHz")
        return lock_crossing(core, band, vctrl, result)

    # binary band search at mid-window, higher code lower frequency
    low, high = 0, 7
    middle_v = 0.85
    tried = {}
    while low < high:
        band = (low + high) // 2
        tried[band] = core.coarse(f"band{band}", band, middle_v)
        log(f"band {band} at {middle_v} V: {tried[band] * 1e-6:.2f} MHz")
        if tried[band] > target:
            low = band + 1
        else:
            high = band
    band = low
    if band not in tried:
        tried[band] = core.coarse(f"band{band}", band, middle_v)
    if band > 0 and band - 1 in tried and abs(tried[band - 1] - target) < abs(tried[band] - target):
        band -= 1
    log(f"band {band} chosen")

    # secant search on vctrl, kept inside the bracket once the target is bracketed
    points = [(middle_v, tried[band])]
    vctrl = middle_v + (target - tried[band]) / (0.42 * target)
    for attempt in range(SEARCH_RUNS):
        vctrl = float(np.clip(vctrl, 0.3, core.vdd - 0.3))
        result = core.tune(f"tune{attempt}", band, vctrl)
        points.append((vctrl, result["frequency"]))
        error_ppm = (result["frequency"] / target - 1) * 1e6
        log(f"vctrl {vctrl:.5f} V: {result['frequency'] * 1e-6:.4f} MHz ({error_ppm:+.1f} ppm)")
        if abs(error_ppm) < 20:
            break
        vctrl = next_vctrl(points, target)
    else:
        raise BenchError(f"vctrl search did not reach {target * 1e-6:.1f} MHz within 20 ppm "
                         f"in {SEARCH_RUNS} runs")

    return lock_crossing(core, band, vctrl, result)


def next_vctrl(points, target):
    """Secant step from the last two (vctrl, frequency) points, bisecting when it leaves the bracket."""
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if f1 == f0:
        raise BenchError("frequency does not move with vctrl")
    step = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    below = [v for v, f in points if f < target]
    above = [v for v, f in points if f > target]
    if below and above:
        low, high = max(below), min(above)
        low, high = min(low, high), max(low, high)
        repeats = any(abs(step - v) < 1e-6 for v, _ in points)
        if repeats or not low < step < high:
            step = (low + high) / 2
    return step


def lock_crossing(core, band, vctrl, result):
    """The stable crossing of ph0 - ph180, the charge gain and the static offset.

    Phases are measured at the reference pin, after the bench's kit buffer, so the
    buffer's delay is part of the offset between the source and the pin.
    """
    # pump charge at two phases around each crossing, until one is a stable lock point
    for direction in LOCK_CROSSINGS:
        edges = result["ring_edges"][direction]
        runs = []
        for offset_ps in (-40.0, 40.0):
            first_edge = edges[0] - (offset_ps + result["buffer_ps"]) * 1e-12
            tuned = core.tune(f"{direction}{offset_ps:+.0f}", band, vctrl, first_edge)
            runs.append((tuned["error_ps"][direction], tuned["charge_fc"]))
            log(f"ring {tuned['error_ps'][direction]:+.1f} ps after the reference pin at its "
                f"{direction} crossing: {tuned['charge_fc']:+.3f} fC a period")
        gain, static_ps = fit_lock_point(runs)
        if static_ps is not None:
            break
        log(f"charge gain {gain:+.4f} fC/ps at the {direction} crossing, not a lock point")
    else:
        raise BenchError("neither crossing of ph0 - ph180 is a stable lock point")
    return {"band": band, "vctrl": vctrl, "ring_edges": edges, "direction": direction,
            "charge_gain": gain, "static_ps": static_ps, "buffer_ps": result["buffer_ps"]}


def plot(path, edge_times, errors, figures, ratio, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = edge_times >= T_START - 2 * T_REF
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot((edge_times[shown] - T_START) * 1e9, errors[shown], ".-", markersize=3)
    axes.axhline(figures["final_error_ps"], color="grey", linewidth=0.8)
    axes.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from detector enable (ns)")
    axes.set_ylabel("phase error at the ref pin (ps)")
    axes.set_title(f"Schematic loop at {ratio * 50} MHz, {figures['step_ps']:.0f} ps step, "
                   f"{corner}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor loop lock bench")
    parser.add_argument("--plot", help="write the lock transient plot here")
    parser.add_argument("--band", type=int, help="skip the search: band code")
    parser.add_argument("--vctrl", type=float, help="skip the search: vctrl in V")
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        ratio = int(float(os.environ["SIGNOFF_RATIO"]))
    except KeyError as missing:
        log(f"missing environment variable {missing}; run it through signoff")
        return 2
    if ratio not in (8, 12):
        log(f"ratio {ratio} is neither 8 nor 12")
        return 2
    target = ratio * F_REF

    try:
        core = Core(folder, header, netlist, vdd, ratio)

        # lock point at this corner
        point = find_lock_point(core, target, args.band, args.vctrl)
        log(f"static offset estimate {point['static_ps']:+.1f} ps, "
            f"charge gain {point['charge_gain']:.4f} fC/ps")

        # loop run with the reference advanced by the step
        first_edge = point["ring_edges"][0] - (
            point["static_ps"] + STEP_PS + point["buffer_ps"]) * 1e-12
        stop = T_START + T_RUN
        wave = core.run("loop", core.deck(point["band"], first_edge, stop,
                                          start_v=point["vctrl"]))
        data = measure.read_wrdata(wave, ("ref", "x1.ph0", "x1.ph180"))
        figures = measure.measure_lock(data["time"], data["ref"], data["x1.ph0"],
                                       data["x1.ph180"], ratio=ratio, ref_hz=F_REF,
                                       threshold=vdd / 2, direction=point["direction"])
        reference = measure.crossings(data["time"], data["ref"], vdd / 2, "rising", name="ref")
        ring = measure.crossings(data["time"], data["x1.ph0"] - data["x1.ph180"], 0.0,
                                 point["direction"], name="ph0 - ph180")
        edge_times, errors = measure.phase_errors(reference, ring)
        engaged = np.flatnonzero(edge_times >= T_START)
        if engaged.size == 0:
            raise BenchError("no reference edge after the detector was enabled")
    except (BenchError, measure.MeasurementError) as error:
        log(f"failed: {error}")
        return 1

    # step figures count from the first sample with the detector enabled
    figures["settle_ns"] -= T_START * 1e9
    figures["initial_error_ps"] = float(errors[engaged[0]])
    figures["step_ps"] = figures["initial_error_ps"] - figures["final_error_ps"]
    figures["band"] = point["band"]
    figures["vctrl_lock_v"] = point["vctrl"]
    figures["lock_on_rising"] = int(point["direction"] == "rising")
    figures["static_estimate_ps"] = point["static_ps"]
    figures["charge_gain_fc_per_ps"] = point["charge_gain"]
    figures["cpu_s"] = core.cpu_s
    figures["ngspice_runs"] = core.runs
    measure.print_figures(figures)
    plot(args.plot or Path(folder) / "lock.png", edge_times, errors, figures, ratio,
         os.environ.get("SIGNOFF_CORNER", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
