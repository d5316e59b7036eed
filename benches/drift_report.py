"""Ring drift in lock over temperature and supply"""

import argparse
import math
import re
import sys
from pathlib import Path

WINDOW_V = (0.5, 1.2)
LEVELS = ("0.5", "mid", "1.2")
F_REF_MHZ = 50.0
RATIOS = (8, 12)
CODES = range(8)
SEARCH_WINDOW_CYCLES = 32
COUNT_TARGET = 32
SEARCH_WINDOWS = 4
MIN_STEPS = 40

POINT = re.compile(r"^point\s+code\s+(\S+)\s+vctrl\s+(\S+)\s+f_mhz\s+(\S+)"
                   r"(?:\s+cycles\s+(\S+)\s+steps\s+(\S+))?\s*$")
POINTS = re.compile(r"^(?:\w+\.)?points\s*=\s*(\S+)\s*$", re.M)
TEMP = re.compile(r"^\.temp\s+(\S+)", re.M)
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.M)


class DriftError(ValueError):
    """A run that is missing, garbled or incomplete."""


def say(text):
    print(f"[drift] {text}", file=sys.stderr, flush=True)


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise DriftError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise DriftError(f"{where}: '{word}' is not finite")
    return value


# Reading

def level_of(vctrl, vdd):
    if abs(vctrl - WINDOW_V[0]) < 1e-3:
        return "0.5"
    if abs(vctrl - WINDOW_V[1]) < 1e-3:
        return "1.2"
    if abs(vctrl - vdd / 2) < 2e-3:
        return "mid"
    return None


def read_run(folder):
    """One run of the drift bench: its temperature, supply and {(code, level): MHz}."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise DriftError(f"{folder}: run.sp or run.log is missing")
    text = deck.read_text()
    temps, vdds = TEMP.findall(text), VDD.findall(text)
    if not temps or not vdds:
        raise DriftError(f"{deck}: no .temp or .param vdd line")
    run = {"name": folder.name, "folder": str(folder), "temp": number(temps[-1], deck),
           "vdd": number(vdds[-1], deck), "f": {}}

    # Take every point, each code and level once
    log_text = log.read_text()
    for line in log_text.splitlines():
        line = line.strip()
        if line.split()[:1] != ["point"]:
            continue
        match = POINT.match(line)
        if not match:
            raise DriftError(f"{log}: garbled line '{line}'")
        code, vctrl = number(match[1], log), number(match[2], log)
        if code not in CODES:
            raise DriftError(f"{log}: code {match[1]} out of range")
        level = level_of(vctrl, run["vdd"])
        if level is None:
            raise DriftError(f"{log}: vctrl {vctrl:g} V is neither a window edge nor mid-supply")
        if match[3] == "none":
            raise DriftError(f"{log}: no frequency for code {code:g} at {vctrl:g} V, the ring did not run")
        if match[4] is None:
            raise DriftError(f"{log}: garbled line '{line}'")
        steps = number(match[5], log)
        if steps < MIN_STEPS:
            raise DriftError(f"{log}: code {code:g} at {vctrl:g} V ran {steps:.0f} steps a cycle")
        key = (int(code), level)
        if key in run["f"]:
            raise DriftError(f"{log}: code {code:g} at {vctrl:g} V read twice")
        run["f"][key] = number(match[3], log)

    # Check that the run finished with every point
    finished = POINTS.findall(log_text)
    if not finished:
        raise DriftError(f"{log}: the run did not finish")
    expected = len(CODES) * len(LEVELS)
    if len(run["f"]) != expected or number(finished[-1], log) != expected:
        raise DriftError(f"{log}: {len(run['f'])} points, not {expected}")
    return run


def read_corner(folder):
    """One corner's sweep: {(temp, vdd): run} from its spec/drift run folders."""
    folder = Path(folder)
    found = sorted(path for path in folder.glob("spec/drift/*") if path.is_dir())
    if not found:
        raise DriftError(f"{folder}: no run folder under spec/drift")
    runs = {}
    for path in found:
        run = read_run(path)
        if (run["temp"], run["vdd"]) in runs:
            raise DriftError(f"{folder}: two runs at {run['temp']:g} C, {run['vdd']:g} V")
        runs[(run["temp"], run["vdd"])] = run
    temps = sorted({temp for temp, _ in runs})
    vdds = sorted({vdd for _, vdd in runs})
    if missing := [(temp, vdd) for temp in temps for vdd in vdds if (temp, vdd) not in runs]:
        raise DriftError(f"{folder}: no run at {missing[0][0]:g} C, {missing[0][1]:g} V")
    if len(temps) < 2 or len(vdds) < 2:
        raise DriftError(f"{folder}: the sweep needs two temperatures and two supplies or more")
    name = found[0].name.split("_temp_")[0]
    say(f"{name}: {len(runs)} runs, {temps[0]:g} to {temps[-1]:g} C, {vdds[0]:g} to {vdds[-1]:g} V")
    return {"name": name, "folder": str(folder), "runs": runs, "temps": temps, "vdds": vdds}


# Band search

def window_count(f_mhz, ratio, windows=SEARCH_WINDOWS):
    """The logic's count of divided edges over its windows of 32 reference cycles, added up."""
    per_window = SEARCH_WINDOW_CYCLES * f_mhz / (ratio * F_REF_MHZ)
    return int(math.floor(windows * (per_window % 256) + 0.5))


def logic_search(totals, windows=SEARCH_WINDOWS):
    """The band that pll_band_search picks from each code's total count, step for step as the RTL."""
    target, penalty = COUNT_TARGET * windows, windows
    band, trial, best, best_score, last = 4, 4, 4, 2047, 0
    while True:
        total = totals[band]
        too_slow = total < target
        score = (target - total if too_slow else total - target) + (penalty if too_slow else 0)
        estimate = (2 * total - last) % 4096
        estimate_score = abs(estimate - target) + (penalty if estimate < target else 0)
        if band == 1 and too_slow and total >= last and estimate_score < score and estimate_score < best_score:
            best = 0
        elif score < best_score:
            best, best_score = band, score
        last = total
        kept = band & ~trial if too_slow else band
        if trial == 1:
            return best
        trial >>= 1
        band = kept | trial


def searched_band(run, ratio):
    """Band that the logic picks in a run, counting at mid-supply as in preset."""
    return logic_search({code: window_count(run["f"][(code, "mid")], ratio) for code in CODES})


# Window

EDGES = ("0.5 V", "1.2 V")


def margins(run, band, target):
    """MHz inside the window at each edge, negative once the lock vctrl is beyond it."""
    return {"0.5 V": target - run["f"][(band, "0.5")], "1.2 V": run["f"][(band, "1.2")] - target}


def nearer(edge_margins):
    """(margin, edge) of the nearer edge."""
    return min((value, edge) for edge, value in edge_margins.items())


def exit_temperature(corner, band, target, temp_cal, vdds):
    """How far temperature moves from temp_cal before the lock vctrl leaves the window at any of vdds.

    Each edge's margin, at the worst of vdds, is linear between the swept temperatures. Returns
    (exit temperature or None, edge or None, span in C): None with a span of 0 when the lock is
    outside at calibration, and None with the whole span when it stays inside to the end.
    """
    temps = corner["temps"]
    if temp_cal not in (temps[0], temps[-1]):
        raise DriftError(f"calibration at {temp_cal:g} C is not an end of the sweep")
    order = temps if temp_cal == temps[0] else temps[::-1]

    # Take the worst supply at each temperature and edge
    def worst(temp):
        each = [margins(corner["runs"][(temp, vdd)], band, target) for vdd in vdds]
        return {edge: min(m[edge] for m in each) for edge in EDGES}

    before, inside = order[0], worst(order[0])
    if nearer(inside)[0] < 0:
        return None, nearer(inside)[1], 0.0
    for temp in order[1:]:
        now = worst(temp)
        crossings = [(before + (temp - before) * inside[edge] / (inside[edge] - now[edge]), edge)
                     for edge in EDGES if now[edge] < 0]
        if crossings:
            crossing, edge = min(crossings, key=lambda c: abs(c[0] - temp_cal))
            return crossing, edge, abs(crossing - temp_cal)
        before, inside = temp, now
    return None, None, abs(order[-1] - temp_cal)


def calibrations(corner):
    """Every calibration: ratio, end of the temperature range and supply at calibration."""
    rows = []
    for ratio in RATIOS:
        target = ratio * F_REF_MHZ
        for temp_cal in (corner["temps"][0], corner["temps"][-1]):
            for vdd_cal in corner["vdds"]:
                run = corner["runs"][(temp_cal, vdd_cal)]
                band = searched_band(run, ratio)
                rows.append({"corner": corner["name"], "ratio": ratio, "target": target, "temp_cal": temp_cal,
                             "vdd_cal": vdd_cal, "band": band, "at_cal": nearer(margins(run, band, target)),
                             "fixed": exit_temperature(corner, band, target, temp_cal, [vdd_cal]),
                             "moving": exit_temperature(corner, band, target, temp_cal, corner["vdds"])})
    return rows


def worst_row(rows, key):
    """The calibration with the least span under key ('fixed' or 'moving')."""
    return min(rows, key=lambda row: row[key][2])


# Drift and supply

def drift(corner):
    """{(vdd, code, level): (MHz/C, ppm/C, bow %)} from the coldest to the hottest run.

    ppm/C is of the frequency at the middle temperature, and the bow is how far that frequency
    lies from the straight line between the ends, in % of it.
    """
    temps = corner["temps"]
    cold, hot, middle = temps[0], temps[-1], temps[len(temps) // 2]
    result = {}
    for vdd in corner["vdds"]:
        for code in CODES:
            for level in LEVELS:
                def f(temp):
                    return corner["runs"][(temp, vdd)]["f"][(code, level)]
                slope = (f(hot) - f(cold)) / (hot - cold)
                line = f(cold) + slope * (middle - cold)
                result[(vdd, code, level)] = (slope, 1e6 * slope / f(middle), 100 * (f(middle) - line) / f(middle))
    return result


def supply(corner):
    """{(temp, code, level): %/V} between the lowest and highest supply, of their mean frequency."""
    low, high = corner["vdds"][0], corner["vdds"][-1]
    result = {}
    for temp in corner["temps"]:
        for code in CODES:
            for level in LEVELS:
                f_low = corner["runs"][(temp, low)]["f"][(code, level)]
                f_high = corner["runs"][(temp, high)]["f"][(code, level)]
                result[(temp, code, level)] = 100 * (f_high - f_low) / ((f_high + f_low) / 2) / (high - low)
    return result


# Report

def shown(result, temp_cal):
    """(exit C, span C) in whole degrees, rounded towards calibration, or None."""
    crossing, _, span = result
    if crossing is None:
        return None
    whole = math.floor(span + 1e-9)
    return temp_cal + whole if crossing > temp_cal else temp_cal - whole, whole


def span_text(result, temp_cal):
    crossing, edge, span = result
    if crossing is None and edge is not None:
        return f"none, beyond {edge} at calibration"
    if crossing is None:
        return f"{span:.0f} C, the whole range"
    exit_temp, whole = shown(result, temp_cal)
    return f"{whole} C, to {exit_temp:g} C at {edge}"


def level_text(level):
    return "mid-supply" if level == "mid" else f"{level} V"


def spread(values, form):
    low, high = min(values), max(values)
    low, high = form.format(low), form.format(high)
    return low if low == high else f"{low} to {high}"


def summarise(corners):
    """Figures per corner: rows, drift, supply sensitivity and the worst calibrations."""
    summary = []
    for corner in corners:
        rows = calibrations(corner)
        groups = {}
        for row in rows:
            groups.setdefault((row["ratio"], row["temp_cal"]), []).append(row)
        summary.append({"corner": corner, "rows": rows, "groups": groups,
                        "drift": drift(corner), "supply": supply(corner)})
    return summary


def markdown(summary, command):
    corners = [item["corner"] for item in summary]
    temps = corners[0]["temps"]
    vdds = corners[0]["vdds"]
    sweep = ("--at temp=" + ",".join(f"{t:g}" for t in temps)
             + " --at vdd=" + ",".join(f"{v:g}" for v in vdds))
    runs = "; ".join(f"`signoff sim signoff/pll.toml drift --corner {c['name']} {sweep} --out {c['folder']}`"
                     for c in corners)
    lines = ["# Ring drift in lock", "",
             f"Runs of `make drift`: {runs}. Report: `{command}`.", "",
             f"Extracted ring, bias and tap loads, every band at {WINDOW_V[0]} V, mid-supply and {WINDOW_V[1]} V, "
             f"at " + ", ".join(f"{t:g}" for t in temps) + " C and " + ", ".join(f"{v:g}" for v in vdds)
             + " V. The band is the one the logic's search picks from its counts at mid-supply, each count "
             "rounded to the nearest whole edge. Span is how far temperature moves from calibration before the "
             "lock vctrl leaves the window, with each edge's margin linear between the swept temperatures. Each "
             "point starts from a kicked operating point and reads whole cycles from 12 to 26 ns, which at 0.5 V "
             "reads about 0.3 % above the frequency after 100 ns and at 1.2 V within 0.01 %.", "",
             "## Calibrations", "",
             "| Corner | MHz | Cal C | Cal V | Band | Margin at cal, MHz | Span, supply fixed | "
             f"Span, supply {vdds[0]:g} to {vdds[-1]:g} V |",
             "|---|---|---|---|---|---|---|---|"]
    for item in summary:
        for row in item["rows"]:
            inside, edge = row["at_cal"]
            lines.append(f"| {row['corner']} | {row['target']:.0f} | {row['temp_cal']:g} | {row['vdd_cal']:g} | "
                         f"{row['band']} | {inside:+.1f} to {edge} | {span_text(row['fixed'], row['temp_cal'])} | "
                         f"{span_text(row['moving'], row['temp_cal'])} |")

    lines += ["", "## Drift at a fixed band and vctrl", "",
              f"From {temps[0]:g} to {temps[-1]:g} C, ppm/C of the frequency at {temps[len(temps) // 2]:g} C; "
              "bow is the middle temperature's distance from the straight line, in %.", "",
              "| Corner | V | Code | "
              + " | ".join(f"{level_text(level)} MHz/C, ppm/C, bow" for level in LEVELS) + " |",
              "|---|---|---|" + "---|" * len(LEVELS)]
    for item in summary:
        corner = item["corner"]
        for vdd in corner["vdds"]:
            for code in CODES:
                cells = []
                for level in LEVELS:
                    slope, ppm, bow = item["drift"][(vdd, code, level)]
                    cells.append(f"{slope:+.3f}, {ppm:+.0f}, {bow:+.2f}")
                lines.append(f"| {corner['name']} | {vdd:g} | {code} | " + " | ".join(cells) + " |")

    lines += ["", "## Supply sensitivity at a fixed band and vctrl", "",
              f"% of frequency per V, from {vdds[0]:g} to {vdds[-1]:g} V. At mid-supply vctrl moves with the "
              "supply, as it does in the band search.", "",
              "| Corner | C | " + " | ".join(level_text(level) for level in LEVELS) + " |",
              "|---|---|" + "---|" * len(LEVELS)]
    for item in summary:
        corner = item["corner"]
        for temp in corner["temps"]:
            cells = [spread([item["supply"][(temp, code, level)] for code in CODES], "{:+.1f}") for level in LEVELS]
            lines.append(f"| {corner['name']} | {temp:g} | " + " | ".join(cells) + " |")

    lines += ["", "## Frequencies, MHz", "",
              "| Corner | C | V | Level | " + " | ".join(f"code {code}" for code in CODES) + " |",
              "|---|---|---|---|" + "---|" * len(CODES)]
    for corner in corners:
        for (temp, vdd), run in sorted(corner["runs"].items()):
            for level in LEVELS:
                lines.append(f"| {corner['name']} | {temp:g} | {vdd:g} | {level_text(level)} | "
                             + " | ".join(f"{run['f'][(code, level)]:.1f}" for code in CODES) + " |")
    return "\n".join(lines) + "\n"


def process(corner):
    return corner["name"].split("_")[0]


def rst(summary):
    """Datasheet paragraphs and table."""
    temps = summary[0]["corner"]["temps"]
    vdds = summary[0]["corner"]["vdds"]

    def drift_at(level):
        return [item["drift"][key][1] for item in summary for key in item["drift"] if key[2] == level]

    def supply_at(level):
        return [item["supply"][key] for item in summary for key in item["supply"] if key[2] == level]

    headroom = [100 * (run["f"][(code, "1.2")] / run["f"][(code, "mid")] - 1)
                for item in summary for run in item["corner"]["runs"].values() for code in CODES]
    figures = (
        "The logic chooses the band once, at cold start, and holds it while the part warms or cools. The loop "
        "follows the ring's drift by moving vctrl. With the band and vctrl held, the frequency at the top of "
        f"a band (vctrl 1.2 V) changes by {spread(drift_at('1.2'), '{:+.0f}')} ppm/C from {temps[0]:g} to "
        f"{temps[-1]:g} C, and at its bottom (0.5 V) by {spread(drift_at('0.5'), '{:+.0f}')} ppm/C, over "
        f"every band, process corner and supply. At the top of a band the frequency changes by "
        f"{spread(supply_at('1.2'), '{:+.0f}')} % per volt of supply, and at the bottom by "
        f"{spread(supply_at('0.5'), '{:+.0f}')} %/V. Every band therefore narrows as it warms, and above "
        f"mid-supply it tunes only {spread(headroom, '{:.0f}')} % further. "
        "The table gives how far the temperature can move from "
        "the one at calibration before the lock vctrl leaves its window of 0.5 to 1.2 V. The band is the one "
        "that the search picks at that process corner and temperature, and each entry is the worse of "
        f"calibration at {vdds[0]:g} and at {vdds[-1]:g} V. The supply is held at its value at calibration, or "
        f"free anywhere from {vdds[0]:g} to {vdds[-1]:g} V. None means that the lock lies beyond the window "
        "already at calibration. The search takes the band whose count at mid-supply is nearest 32, so a band "
        "one count slow can leave the lock at or beyond 1.2 V, and a band chosen cold then has little room "
        "to warm. With the supply held, a band chosen hot that starts inside the window stays inside as the "
        "part cools. The figures are from the extracted ring at each process corner, with the "
        "window edges linear in temperature between runs 35 to 40 C apart.")
    logic = (
        "Nothing in the logic watches vctrl, and in lock it reads only the quadrature sign. A vctrl outside "
        "the window is therefore not reported while the loop still holds phase. When two reference periods in "
        "a row show the wrong sign, the logic clears locked, sets lost_lock and goes to relock in the same "
        "band. If lock is not claimed again within the relock timeout, the FLL runs in that band. When its "
        "timeout passes with the count more than 1 away from 32, the logic steps one band towards the target, "
        "once, and after four failed attempts it stops in fail with cal_fail set. To run the band search again "
        "at the present temperature, clear enable and set it again. The clocks are not locked until lock is "
        "claimed again.")
    table = [".. list-table:: Temperature span before vctrl leaves its window",
             "   :header-rows: 1", "",
             "   * - Process", "     - Output", "     - Calibrated at",
             f"     - Band at {vdds[0]:g} / {vdds[-1]:g} V", "     - Supply held", "     - Supply free"]
    for item in summary:
        for (ratio, temp_cal), rows in item["groups"].items():
            bands = " / ".join(str(r["band"]) for r in sorted(rows, key=lambda r: r["vdd_cal"]))
            table += [f"   * - {process(item['corner'])}", f"     - {ratio * F_REF_MHZ:.0f} MHz",
                      f"     - {temp_cal:g} C", f"     - {bands}",
                      f"     - {rst_span(worst_row(rows, 'fixed')['fixed'], temp_cal)}",
                      f"     - {rst_span(worst_row(rows, 'moving')['moving'], temp_cal)}"]
    return figures + "\n\n" + "\n".join(table) + "\n\n" + logic + "\n"


def rst_span(result, temp_cal):
    crossing, edge, span = result
    if crossing is None and edge is not None:
        return f"none ({edge})"
    if crossing is None:
        return "whole range"
    exit_temp, whole = shown(result, temp_cal)
    return f"{whole} C, to {exit_temp:g} C ({edge})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folder of one corner's drift sweep")
    parser.add_argument("--output", help="markdown report, else standard output")
    parser.add_argument("--rst", help="datasheet paragraph and table")
    args = parser.parse_args(argv)
    command = "python3 benches/drift_report.py " + " ".join(args.folders)
    try:
        corners = [read_corner(folder) for folder in args.folders]
        if len({(tuple(c["temps"]), tuple(c["vdds"])) for c in corners}) != 1:
            raise DriftError("the corners were swept over different temperatures or supplies")
        summary = summarise(corners)
        text = markdown(summary, command)
        datasheet = rst(summary)
    except DriftError as error:
        print(f"drift_report: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
        say(f"report in {args.output}")
    else:
        sys.stdout.write(text)
    if args.rst:
        Path(args.rst).write_text(datasheet)
        say(f"datasheet text in {args.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
