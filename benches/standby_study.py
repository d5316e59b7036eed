"""Standby exit study: relock against restart phase from the model, beside the transistor run"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.model.params import (ModelInputError, lock_frequency, positive, value, wrap,  # noqa: E402
                              zero_crossings)
from pll.model.sampled import SamplingLoop, settle_index, standby_relock  # noqa: E402

CORNERS = ("tt_1v80_27C", "ss_1v71_105C", "ff_1v89_m40C")
CASES = [(corner, ratio) for corner in CORNERS for ratio in (12, 8)]
STANDBY_S = 10e-6
WITHIN_S = 50e-12
PERIODS = 2500
FINE_PHASES = 128
PLOT_TOP_NS = 3500.0


def log(text):
    print(f"[study] {text}", file=sys.stderr, flush=True)


def load(folder, corner, ratio):
    for name in (f"{corner}_ratio_{ratio}", f"{corner}_ratio_{ratio}.0"):
        path = Path(folder) / name / "params.json"
        if path.is_file():
            return json.loads(path.read_text())
    raise SystemExit(f"no model parameters for {corner} ratio {ratio} under {folder}")


# Model runs

def lock_vctrl(params, loop):
    found = loop.tuning.vctrl_for(lock_frequency(params))
    return value(params, "ring.vctrl_lock_v") if found is None else found


def relock_from(params, lags_s, vctrl_v, nudge=True, periods=PERIODS):
    """Relock time in ns from the exit edge for each restart lag, inf where it does not settle."""
    loop = SamplingLoop(params, gain_code=int(value(params, "detector.gain_code")))
    lags_s = np.atleast_1d(np.asarray(lags_s, dtype=float))
    record = loop.run(lags_s, np.full(lags_s.size, vctrl_v), periods,
                      nudge_latency=3 if nudge else None)
    index = settle_index(record["lag_s"], WITHIN_S)
    return np.where(index < 0, np.inf, (index + 1) * loop.t_ref * 1e9), record


def false_zeros(params):
    """Rising zero crossings of the measured characteristic other than the lock point, in ps from it."""
    loop = SamplingLoop(params)
    detector = loop.detector
    rising = zero_crossings(detector.lag, detector.charge_c, loop.period, rising=True)
    rising = wrap(rising, loop.period)
    return [float(lag * 1e12) for lag in rising if abs(lag) > 1e-15]


def without_outlier(params):
    """The parameters with the one characteristic sample dropped whose removal leaves a single lock point."""
    detector = params["detector"]
    lags, charges = detector["lag_ps"], detector["charge_fc"]
    for index in range(len(lags)):
        trial = json.loads(json.dumps(params))
        trial["detector"]["lag_ps"] = lags[:index] + lags[index + 1:]
        trial["detector"]["charge_fc"] = charges[:index] + charges[index + 1:]
        for name in ("quad_lag_ps", "quad"):
            if name in detector and len(detector[name]) == len(lags):
                trial["detector"][name] = detector[name][:index] + detector[name][index + 1:]
        try:
            if not false_zeros(trial):
                return trial, {"lag_ps": lags[index], "charge_fc": charges[index]}
        except ModelInputError:
            continue
    return None, None


def fine_sweep(params, nudge):
    """Relock time over FINE_PHASES restart lags across the whole period, held vctrl at lock."""
    loop = SamplingLoop(params, gain_code=int(value(params, "detector.gain_code")))
    lags = (np.arange(FINE_PHASES) / FINE_PHASES - 0.5) * loop.period
    times, _ = relock_from(params, lags, lock_vctrl(params, loop), nudge)
    return lags, times


def worst(lags, times):
    index = int(np.argmax(times))
    return float(times[index]), float(lags[index] * 1e12)


def case_study(params):
    """Droop, restart lags of the design, and relock over restart lag with nudge and without."""
    code = int(value(params, "detector.gain_code"))
    loop = SamplingLoop(params, gain_code=code)
    period = loop.period

    # the row's own sweep: 32 phases and the falling crossing, five droops
    with_nudge = standby_relock(params, gain_code=code)
    without = standby_relock(params, gain_code=code, nudge_latency=None)
    design_lags = wrap(with_nudge["design_phases"][2], 1.0) * period * 1e12

    # fine sweep at the held lock voltage
    lags, fine_nudge = fine_sweep(params, True)
    _, fine_plain = fine_sweep(params, False)
    fine_worst, fine_worst_lag = worst(lags, fine_nudge)
    plain_worst, plain_worst_lag = worst(lags, fine_plain)

    result = {
        "gain_code": code,
        "period_ps": period * 1e12,
        "droop_uv": value(params, "filter.droop_v_per_s") * STANDBY_S * 1e6,
        "start_delay_ns": positive(params, "ring.start_delay_s") * 1e9,
        "start_spread_ps": value(params, "ring.start_spread_s", 0.0, required=False) * 1e12,
        "design_lag_ps": [float(design_lags[0]), float(design_lags[len(design_lags) // 2]),
                          float(design_lags[-1])],
        "falling_lag_ps": float(wrap(loop.detector.falling_lag_s, period) * 1e12),
        "nudge_fc": value(params, "fll.nudge_a", 0.0, required=False) * loop.t_ref * 1e15,
        "gain_fc_per_ps": loop.scale * loop.detector.gain_c_per_s * 1e3,
        "row_worst_ns": with_nudge["worst_ns"], "row_worst_lag_ps": with_nudge["worst_lag_ps"],
        "design_worst_ns": with_nudge["design_worst_ns"],
        "row_worst_no_nudge_ns": without["worst_ns"],
        "design_worst_no_nudge_ns": without["design_worst_ns"],
        "fine_worst_ns": fine_worst, "fine_worst_lag_ps": fine_worst_lag,
        "fine_worst_no_nudge_ns": plain_worst, "fine_worst_no_nudge_lag_ps": plain_worst_lag,
        "fine_lag_ps": list(lags * 1e12), "fine_nudge_ns": list(fine_nudge),
        "fine_no_nudge_ns": list(fine_plain),
        "false_zeros_ps": false_zeros(params),
    }

    # a false lock point: the same sweeps without the sample that makes it
    if result["false_zeros_ps"]:
        cleaned, dropped = without_outlier(params)
        if cleaned is not None:
            again = standby_relock(cleaned, gain_code=code)
            _, cleaned_fine = fine_sweep(cleaned, True)
            result["outlier"] = dropped
            result["cleaned_row_worst_ns"] = again["worst_ns"]
            result["cleaned_design_worst_ns"] = again["design_worst_ns"]
            result["cleaned_fine_worst_ns"] = worst(lags, cleaned_fine)[0]
            result["cleaned_fine_nudge_ns"] = list(cleaned_fine)
    return result


# Transistor run beside the model

def beside_transistor(params, record):
    """The model from the transistor run's restart lag, sample by sample."""
    loop = SamplingLoop(params, gain_code=int(value(params, "detector.gain_code")))
    period = loop.period
    lags = wrap(np.array(record["lag_ps"]) * 1e-12 - record["settled_ps"] * 1e-12, period)
    count = lags.size
    out = {"transistor_lag_ps": list(lags * 1e12), "restart_lag_ps": float(lags[0] * 1e12),
           "transistor_relock_ns": record["relock_ns"], "folder": record.get("folder", "")}
    for nudge in (True, False):
        times, run = relock_from(params, [lags[0]], lock_vctrl(params, loop), nudge,
                                 periods=max(count, PERIODS))
        out["nudge" if nudge else "no_nudge"] = {"relock_ns": float(times[0]),
                                                 "lag_ps": list(run["lag_s"][:count, 0] * 1e12)}
    return out


def plot(path, study, record, ratio=12):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (sweep, trace) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    figure.suptitle(f"Standby exit at {ratio * 50} MHz: model relock time over restart lag, "
                    f"and the transistor run at {record['corner']}", fontsize=9)

    # relock time over restart lag, no relock drawn on the top edge
    colours = {"tt_1v80_27C": "C0", "ss_1v71_105C": "C3", "ff_1v89_m40C": "C2"}
    for corner in CORNERS:
        item = study[f"{corner}_{ratio}"]
        lags = np.array(item["fine_lag_ps"])
        times = np.array(item["fine_nudge_ns"])
        shown = np.where(np.isfinite(times), times, PLOT_TOP_NS)
        label = corner if np.all(np.isfinite(times)) else f"{corner}, top edge: no relock"
        sweep.plot(lags, shown, "-", color=colours[corner], linewidth=1, label=label)
        if "cleaned_fine_nudge_ns" in item:
            sweep.plot(lags, item["cleaned_fine_nudge_ns"], ":", color=colours[corner], linewidth=1,
                       label=f"{corner}, outlier dropped")
    plain = study[f"tt_1v80_27C_{ratio}"]
    sweep.plot(plain["fine_lag_ps"], plain["fine_no_nudge_ns"], "--", color="C0", linewidth=0.8,
               label="tt_1v80_27C, no nudge")
    if "transistor" in study:
        beside = study["transistor"]
        sweep.plot([beside["restart_lag_ps"]], [beside["transistor_relock_ns"]], "k*",
                   markersize=9, label="transistors")
    sweep.axhline(2000, color="grey", linewidth=0.6)
    sweep.set_ylim(0, PLOT_TOP_NS * 1.03)
    sweep.set_xlabel("restart lag from the lock point (ps)", fontsize=8)
    sweep.set_ylabel("relock within 50 ps (ns)", fontsize=8)
    sweep.legend(fontsize=6, loc="upper right")
    sweep.grid(True, linewidth=0.3)

    # the transistor run's lag beside the model from the same restart
    if "transistor" in study:
        beside = study["transistor"]
        times = (np.array(record["sample_s"]) - record["exit_pin_s"]) * 1e9
        trace.plot(times, beside["transistor_lag_ps"], ".", markersize=3, label="transistors")
        trace.plot(times, beside["nudge"]["lag_ps"], "-", linewidth=1, label="model")
        trace.axhspan(-50, 50, color="grey", alpha=0.15)
        trace.legend(fontsize=7)
    trace.set_xlabel("time from standby exit (ns)", fontsize=8)
    trace.set_ylabel("lag from the settled lag (ps)", fontsize=8)
    trace.grid(True, linewidth=0.3)
    for axes in (sweep, trace):
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def number(x, digits=0):
    return "none" if not math.isfinite(x) else f"{x:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Standby exit study from the model bench's parameters")
    parser.add_argument("model", help="the model bench's run folder (.../spec/model)")
    parser.add_argument("--transistor", help="standby.json of the standby bench")
    parser.add_argument("--plot", help="PNG of relock over restart lag and the transistor run")
    parser.add_argument("--output", default="build/standby_study/study.json")
    args = parser.parse_args(argv)

    # model cases
    study = {"model_folder": str(args.model)}
    for corner, ratio in CASES:
        log(f"{corner} ratio {ratio}")
        study[f"{corner}_{ratio}"] = case_study(load(args.model, corner, ratio))

    # transistor run beside its corner's model
    record = None
    if args.transistor:
        path = Path(args.transistor)
        if not path.is_file():
            raise SystemExit(f"{path}: no record of the standby bench")
        record = json.loads(path.read_text())
        params = load(args.model, record["corner"], record["ratio"])
        study["transistor"] = beside_transistor(params, record)
    if args.plot:
        if record is None:
            raise SystemExit("the plot needs the transistor run (--transistor)")
        plot(args.plot, study, record, record["ratio"])
        log(f"plot written to {args.plot}")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(study, indent=1, default=float))

    # summary
    print(f"model parameters from {args.model}")
    print("case: droop uV; design lags ps; falling ps; row worst ns (lag); fine worst ns (lag); "
          "design ns; no nudge: row, fine, design ns; false zeros ps")
    for corner, ratio in CASES:
        item = study[f"{corner}_{ratio}"]
        line = (f"{corner} {ratio}: {item['droop_uv']:.3f}; "
                f"{[round(x) for x in item['design_lag_ps']]}; {item['falling_lag_ps']:.0f}; "
                f"{number(item['row_worst_ns'])} ({item['row_worst_lag_ps']:.0f}); "
                f"{number(item['fine_worst_ns'])} ({item['fine_worst_lag_ps']:.0f}); "
                f"{number(item['design_worst_ns'])}; {number(item['row_worst_no_nudge_ns'])}, "
                f"{number(item['fine_worst_no_nudge_ns'])}, "
                f"{number(item['design_worst_no_nudge_ns'])}; "
                f"{[round(x) for x in item['false_zeros_ps']]}")
        if "outlier" in item:
            line += (f"; without the sample at {item['outlier']['lag_ps']:.1f} ps "
                     f"({item['outlier']['charge_fc']:+.2f} fC): row {number(item['cleaned_row_worst_ns'])}, "
                     f"fine {number(item['cleaned_fine_worst_ns'])}, "
                     f"design {number(item['cleaned_design_worst_ns'])} ns")
        print(line)
    if "transistor" in study:
        beside = study["transistor"]
        print(f"transistor run {beside['folder']}: restart {beside['restart_lag_ps']:+.1f} ps, relock "
              f"{beside['transistor_relock_ns']:.0f} ns; model from the same restart "
              f"{number(beside['nudge']['relock_ns'])} ns with nudge, "
              f"{number(beside['no_nudge']['relock_ns'])} ns without")
    return 0


if __name__ == "__main__":
    sys.exit(main())
