"""Gain table and timeouts from the model bench's parameters"""

import argparse
import json
import math
import sys
from pathlib import Path

from . import design
from .params import ModelInputError

ROOT = Path(__file__).resolve().parents[2]
TABLE_JSON = ROOT / "pll" / "model" / "gain_table.json"
TABLE_SV = ROOT / "rtl" / "gain_table.sv"
LOGIC_PARAMS = ROOT / "tests" / "logic" / "params"


def code_for(band, ratio, path=TABLE_JSON):
    """Gain code that the logic's table gives for a band and ratio."""
    try:
        table = json.loads(Path(path).read_text())
        return int(table["codes"][str(ratio)][int(band)])
    except FileNotFoundError:
        raise ModelInputError(f"gain table {path} not found") from None
    except (KeyError, IndexError, ValueError, TypeError) as error:
        raise ModelInputError(f"gain table {path} has no code for band {band}, ratio {ratio}: "
                              f"{error}") from None


def fcodes_for(ratio, path=TABLE_JSON):
    """The FLL current codes that the logic's table gives for bands 0 to 7 at a ratio."""
    try:
        table = json.loads(Path(path).read_text())
        codes = [int(code) for code in table["fcodes"][str(ratio)]]
    except FileNotFoundError:
        raise ModelInputError(f"gain table {path} not found") from None
    except (KeyError, ValueError, TypeError) as error:
        raise ModelInputError(f"gain table {path} has no FLL codes for ratio {ratio}: "
                              f"{error}") from None
    if len(codes) != 8 or not all(0 <= code <= 3 for code in codes):
        raise ModelInputError(f"gain table {path} gives FLL codes {codes} for ratio {ratio}, "
                              "not eight codes 0 to 3")
    return codes


def log(text):
    print(f"[table] {text}", file=sys.stderr, flush=True)


def load(paths):
    """Parameter sets by corner and ratio, each from one model bench run."""
    sets = {}
    for path in paths:
        try:
            params = json.loads(Path(path).read_text())
            corner, ratio = params["corner"], int(params["ratio"])
        except FileNotFoundError:
            raise ModelInputError(f"parameter file {path} not found") from None
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise ModelInputError(f"parameter file {path} is not a model bench output: "
                                  f"{error}") from None
        if ratio in sets.get(corner, {}):
            raise ModelInputError(f"two parameter files for {corner} at ratio {ratio}")
        sets.setdefault(corner, {})[ratio] = params
    for corner, by_ratio in sets.items():
        if set(by_ratio) != {8, 12}:
            raise ModelInputError(f"{corner} needs both ratios, has {sorted(by_ratio)}")
    return sets


# The sequencer's pump gear (SHIFT_WINDOWS and MAX_GEAR in rtl/pll_sequencer.sv) over count windows
# of 32 reference cycles
COUNT_WINDOW_CYCLES = 32
SHIFT_WINDOWS = 6
MAX_GEAR = 5

# Good samples before the lock monitor claims lock (LOCK_CYCLES in rtl/pll_lock_monitor.sv)
LOCK_CLAIM_CYCLES = 128


def timeouts(sets, table, fcodes):
    """The worst FLL settling and relock over every corner and ratio, in reference cycles.

    A corner where the FLL never goes quiet or the loop never relocks is named and left out
    of the worst case, so the logic's timeout covers the corners that work. The model's FLL
    runs without the logic's pump gear, which can hold a slow FLL until the gear has stepped
    to its top, so the FLL timeout is never shorter than that schedule plus one window.
    The relock timeout runs until lock is claimed, so it holds the lock monitor's
    LOCK_CLAIM_CYCLES on top of the model's relock with its margin.
    """
    fll, relock = [], []
    for corner, by_ratio in sorted(sets.items()):
        for ratio, params in sorted(by_ratio.items()):
            code = table[ratio][int(params["ring"]["band"])]
            found = design.figures(params, gain_code=code, jitter=False, fcodes=fcodes[ratio])
            log(f"{corner} ratio {ratio}: code {code}, bandwidth {found['bandwidth_mhz']:.2f} MHz, "
                f"margin {found['phase_margin_deg']:.1f} deg, FLL settles in "
                f"{found['fll_settle_s'] * 1e6:.2f} us at FLL code "
                f"{fcodes[ratio][int(params['ring']['band'])]}, relock {found['relock_ns']:.0f} ns")
            for note in ("fll_note", "relock_note"):
                if note in found:
                    log(f"{corner} ratio {ratio}: {found[note]}")
            if "fll_timeout_cycles" in found:
                fll.append(found["fll_timeout_cycles"])
            if "relock_timeout_cycles" in found:
                relock.append(found["relock_timeout_cycles"])
    if not fll or not relock:
        raise ModelInputError("no corner gives a finite FLL settling or relock time")
    gear_cycles = (SHIFT_WINDOWS + MAX_GEAR + 1) * COUNT_WINDOW_CYCLES
    if max(fll) < gear_cycles:
        log(f"FLL timeout {max(fll)} cycles from the model, raised to the gear's {gear_cycles}")
    return max(max(fll), gear_cycles), max(relock) + LOCK_CLAIM_CYCLES


def package_text(table, fcodes, fll_cycles, relock_cycles, sources):
    """The logic's gain table package."""
    def packed(codes, width=3):
        return "{" + ", ".join(f"{width}'d{code}" for code in reversed(codes)) + "}"
    return "\n".join([
        "// Gain table, generated by python3 -m pll.model.table; do not edit",
        f"// from {', '.join(sources)}",
        "",
        "package gain_table;",
        "",
        "  // Gain code by band, band 7 in the top bits",
        f"  localparam logic [23:0] GAIN_RATIO8 = {packed(table[8])};",
        f"  localparam logic [23:0] GAIN_RATIO12 = {packed(table[12])};",
        "",
        "  // FLL pump current code by band, band 7 in the top bits",
        f"  localparam logic [15:0] FCODE_RATIO8 = {packed(fcodes[8], 2)};",
        f"  localparam logic [15:0] FCODE_RATIO12 = {packed(fcodes[12], 2)};",
        "",
        "  // Timeouts in reference cycles",
        f"  localparam int FLL_TIMEOUT_CYCLES = {fll_cycles};",
        f"  localparam int RELOCK_TIMEOUT_CYCLES = {relock_cycles};",
        "",
        "endpackage",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the gain table from model bench runs")
    parser.add_argument("params", nargs="+", help="params.json of the model bench, every "
                        "corner at both ratios")
    args = parser.parse_args(argv)
    try:
        sets = load(args.params)
        log(f"corners {', '.join(sorted(sets))}")
        result = design.gain_table(sets)
        table = result["table"]
        fll_result = design.fll_code_table(sets)
        fcodes = fll_result["table"]
        fll_cycles, relock_cycles = timeouts(sets, table, fcodes)
    except ModelInputError as error:
        log(f"failed: {error}")
        return 1

    sources = [f"{corner} ratio {ratio}" for corner in sorted(sets) for ratio in (8, 12)]
    worst = {f"{corner} ratio {ratio}": report
             for (corner, ratio), report in result["by_corner"].items()}
    TABLE_JSON.write_text(json.dumps({
        "note": "generated by python3 -m pll.model.table from the model bench at "
                + ", ".join(sorted(sets)),
        "codes": {str(ratio): codes for ratio, codes in table.items()},
        "fcodes": {str(ratio): codes for ratio, codes in fcodes.items()},
        "fll_damping_target": fll_result["target"],
        "fll_damping_quiet": fll_result["quiet"],
        "fll_damping": fll_result["rows"],
        "fll_timeout_cycles": fll_cycles, "relock_timeout_cycles": relock_cycles,
        "worst_band_choice": worst}, indent=1) + "\n")
    TABLE_SV.write_text(package_text(table, fcodes, fll_cycles, relock_cycles, sources))
    LOGIC_PARAMS.mkdir(parents=True, exist_ok=True)
    for old in LOGIC_PARAMS.glob("*.json"):
        old.unlink()
    for corner, by_ratio in sets.items():
        for ratio, params in by_ratio.items():
            copy = dict(params, note="generated by python3 -m pll.model.table from the "
                                     "model bench run at this corner")
            (LOGIC_PARAMS / f"{corner}_ratio{ratio}.json").write_text(
                json.dumps(copy, indent=1) + "\n")
    for key, report in worst.items():
        if report.get("locks"):
            log(f"{key}: bandwidth {report['bandwidth_low_mhz']:.2f} to "
                f"{report['bandwidth_high_mhz']:.2f} MHz, margin at least "
                f"{report['phase_margin_low_deg']:.1f} deg")
        else:
            log(f"{key}: no band locks")
    for row in fll_result["rows"]:
        log(f"FLL {row['corner']} ratio {row['ratio']} band {row['band']}: "
            f"Kvco {row['kvco_hz_per_v'] * 1e-6:.0f} MHz/V at {row['vctrl_v']:.3f} V, code "
            f"{row['fcode']}, damping {row['damping']:.2f}"
            + (", searched" if row["searched"] else "")
            + ("" if row["inside"] else ", OUTSIDE the range")
            + ("" if row["quiet"] or not row["inside"] else ", above the quiet range"))
    for key, name in (("inside", "target"), ("quiet", "quiet")):
        misses = [row for row in fll_result["rows"] if not row[key]]
        log(f"FLL damping outside the {name} range {fll_result[name][0]} to {fll_result[name][1]}: "
            f"{len(misses)} of {len(fll_result['rows'])} lock points")
    for ratio in (8, 12):
        log(f"ratio {ratio}: codes {table[ratio]}, FLL codes {fcodes[ratio]}")
    if not math.isfinite(fll_cycles + relock_cycles):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
