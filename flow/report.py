"""Figures of the routed control logic"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "pll_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
POWER_CORNER = "slow"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA reports a slack of 1e30 where no path is constrained
NO_PATH_NS = 1e6


class ReportError(Exception):
    """A report that is missing or can't be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: can't be read ({error.strerror})") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, path, key):
    value = metrics.get(key)
    if value is None:
        raise ReportError(f"{path}: no metric {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is not a number: {value!r}")
    return float(value)


def count(value, path, what):
    if value != int(value) or value < 0:
        raise ReportError(f"{path}: {what} is not a count: {value}")
    return int(value)


# slack

def corner_slacks(path):
    """{corner: {"max": ns, "min": ns}} from the flow's report of each corner."""
    slacks = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        heading = re.fullmatch(r"Corner: (\S+)", text)
        slack = re.fullmatch(rf"worst slack (max|min) ({NUMBER}) ns", text)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise ReportError(f"{path}:{number}: corner {corner} appears twice")
            slacks[corner] = {}
        elif slack and corner is not None:
            side, value = slack.group(1), float(slack.group(2))
            if side in slacks[corner]:
                raise ReportError(f"{path}:{number}: a second {side} slack at corner {corner}")
            if abs(value) >= NO_PATH_NS:
                raise ReportError(f"{path}:{number}: no constrained {side} path at corner {corner}")
            slacks[corner][side] = value
        else:
            raise ReportError(f"{path}:{number}: unparsed line: {text!r}")
    for corner in CORNERS:
        for side in ("max", "min"):
            if side not in slacks.get(corner, {}):
                raise ReportError(f"{path}: no {side} slack at corner {corner}")
    return slacks


def check_against_metrics(slacks, metrics, path):
    """The worst of the corners must be the flow's own worst slack."""
    for side, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        worst = min(slacks[corner][side] for corner in CORNERS)
        flow = metric(metrics, path, key)
        if abs(worst - flow) > 1e-3:
            raise ReportError(f"{path}: {key} is {flow:.4f} ns but the corners' worst is {worst:.4f} ns")


# routing

def drc_entries(path):
    """Violations in the detailed router's report, one 'violation type' line each."""
    return sum(1 for line in read_text(path).splitlines() if line.startswith("violation type:"))


def layout_drc_count(path):
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: unparsed DRC count: {text!r}")
    return int(text)


def route_violations(route_metrics_path, drc_report_path, layout_count_path):
    metrics = read_metrics(route_metrics_path)
    routed = count(metric(metrics, route_metrics_path, "detailedroute__route__drc_errors"),
                   route_metrics_path, "detailedroute__route__drc_errors")
    antenna = count(metric(metrics, route_metrics_path, "detailedroute__antenna__violating__nets"),
                    route_metrics_path, "detailedroute__antenna__violating__nets")
    listed = drc_entries(drc_report_path)
    if listed != routed:
        raise ReportError(f"{drc_report_path}: {listed} violations listed, but the router counted {routed}")
    return routed + antenna + layout_drc_count(layout_count_path)


# derate

def sdc_read_last(log_path):
    """Name of the last SDC that the final report's OpenROAD run read."""
    names = re.findall(r"^read_sdc (\S+)\s*$", read_text(log_path), flags=re.MULTILINE)
    if not names:
        raise ReportError(f"{log_path}: no read_sdc line")
    return Path(names[-1]).name


def derate_pct(sdc_path):
    """Smallest early or late derate on cell and net delays of data and clock paths, in %."""
    margins = {}
    for number, line in enumerate(read_text(sdc_path).splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            # only global derates are read; one on instances or cells stops the figure
            raise ReportError(f"{sdc_path}:{number}: unparsed derate: {line.strip()!r}")
        value = float(values[0])
        sides = [side for side in ("early", "late") if side in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if kind in options]
        if "cell_check" in options:
            continue
        paths = [path for path in ("data", "clock") if path in options] or ["data", "clock"]
        for side in sides:
            margin = 1 - value if side == "early" else value - 1
            for kind in kinds or ["cell_delay", "net_delay"]:
                for path in paths:
                    key = (side, kind, path)
                    margins[key] = min(margin, margins.get(key, margin))
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                if (side, kind, path) not in margins:
                    raise ReportError(f"{sdc_path}: no {side} derate on {kind} of {path} paths")
    return round(100 * min(margins.values()), 3)


# power

def power_mw(path, corner):
    """Total power at a corner from the final report's report_power section."""
    lines = [line.strip() for line in read_text(path).splitlines()]
    if "finish report_power" not in lines:
        raise ReportError(f"{path}: no report_power section")
    start = lines.index("finish report_power")
    try:
        first = lines.index(f"Corner: {corner}", start)
    except ValueError:
        raise ReportError(f"{path}: no power at corner {corner}") from None
    in_watts = False
    for text in lines[first + 1:]:
        if text.startswith("Corner:") or text.startswith("====="):
            break
        in_watts = in_watts or "(Watts)" in text
        if text.startswith("Total"):
            total = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", text)
            if not total:
                raise ReportError(f"{path}: unparsed power total at corner {corner}: {text!r}")
            if not in_watts:
                raise ReportError(f"{path}: power at corner {corner} has no unit")
            return 1e3 * float(total.group(4))
    raise ReportError(f"{path}: no power total at corner {corner}")


# figures

def read_figures(logs, reports, results):
    """Figures and per-corner slacks from one flow run's folders."""
    logs, reports, results = Path(logs), Path(reports), Path(results)
    final_metrics_path = logs / "6_report.json"
    final_metrics = read_metrics(final_metrics_path)
    slacks = corner_slacks(reports / "6_corners.rpt")
    check_against_metrics(slacks, final_metrics, final_metrics_path)
    sdc = results / sdc_read_last(logs / "6_report.log")
    figures = {
        "setup_slack_ns": min(slacks[corner]["max"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["min"] for corner in CORNERS),
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt",
                                             reports / "6_drc_count.rpt"),
        "derate_pct": derate_pct(sdc),
        "core_area_um2": metric(final_metrics, final_metrics_path, "finish__design__core__area"),
        "power_mw": power_mw(reports / "6_finish.rpt", POWER_CORNER),
    }
    return figures, slacks


def print_figures(figures, slacks):
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks[corner]['max']:.4f} ns, "
              f"hold slack {slacks[corner]['min']:.4f} ns")
    print(f"power at the {POWER_CORNER} corner, default switching activity")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']:d}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    run = Path(PLATFORM) / DESIGN / VARIANT
    work = Path(args.work)
    try:
        figures, slacks = read_figures(work / "logs" / run, work / "reports" / run, work / "results" / run)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print_figures(figures, slacks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
