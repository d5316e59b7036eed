"""Detector static error and reference spur bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import blocks, detector, measure  # noqa: E402
from pll.model import table  # noqa: E402
from pll.model.params import ModelInputError  # noqa: E402


CODES_VCTRL = 0.85  # mid-window, where the gain code is read


def log(text):
    print(f"[detector] {text}", file=sys.stderr, flush=True)


def ratio_from_environment():
    text = os.environ.get("SIGNOFF_RATIO")
    if text is None:
        raise blocks.SimulationError("SIGNOFF_RATIO is not set (8 or 12)")
    try:
        ratio = int(float(text))
    except ValueError:
        raise blocks.SimulationError(f"SIGNOFF_RATIO is not a number: {text!r}") from None
    if ratio not in (8, 12):
        raise blocks.SimulationError(f"SIGNOFF_RATIO must be 8 or 12, not {ratio}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spur", action="store_true",
                        help="print the reference spur instead of the static error")
    parser.add_argument("--codes", action="store_true",
                        help="print the gain code's steps, the pump's zero and the lock window "
                             "from short decks on the bias, pump and lock detector alone")
    parser.add_argument("--gain-code", type=int,
                        help="gain code (default: the logic's table for the band found)")
    args = parser.parse_args(argv)

    if args.codes:
        return codes_main()
    try:
        ratio = ratio_from_environment()
        sim = blocks.simulator_from_environment()
        log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, ratio {ratio}, "
            f"seed {os.environ.get('SIGNOFF_SEED', 'none')}, vdd {sim.vdd} V")

        # lock point on the ring and bias alone
        lock = blocks.lock_point(sim, ratio)
        if args.gain_code is None:
            args.gain_code = table.code_for(lock["band"], ratio)
        log(f"band {lock['band']}, gain code {args.gain_code}")

        # lock lag on the detector with vctrl held; the spur's closed run
        # starts from the probe's rough estimate and settles on its own
        figures = {}
        if args.spur:
            static = blocks.probe_zero(sim, lock, ratio, args.gain_code)
            result = blocks.spur(sim, lock, ratio, static, args.gain_code)
            figures["spur_dbc"] = result["spur_dbc"]
            figures["ripple_mv"] = result["v1_v"] * 1e3
            figures["kick_ps"] = result["dt_k_s"] * 1e12
            figures["kvco_mhz_per_v"] = lock["kvco"] * 1e-6
        else:
            static = blocks.static_error(sim, lock, ratio, args.gain_code)
            figures["static_error_ps"] = static["static_s"] * 1e12
            figures["charge_gain_fc_per_ps"] = static["gain_c_per_s"] * 1e3
        figures["band"] = lock["band"]
        figures["vctrl_lock_v"] = lock["vctrl"]
        figures["cpu_s"] = sim.cpu_s
    except (blocks.SimulationError, detector.DetectorError, measure.MeasurementError,
            ModelInputError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    measure.print_figures(figures)
    return 0


def code_figures(sim):
    """Gain code steps and span, the pump's worst static zero and the lock window about it."""
    figures = {}
    step_max, span = blocks.gm_code_figures(sim, CODES_VCTRL)
    figures["gm_code_step_max"] = step_max
    figures["gm_code_span"] = span
    zeros = {}
    for vctrl in blocks.WINDOW + (CODES_VCTRL,):
        zeros[vctrl] = blocks.gm_zero(sim, vctrl)
    worst = max((zero for by_code in zeros.values() for zero in by_code.values()), key=abs)
    figures["gm_zero_mv"] = worst * 1e3
    if sim.has("lockdet"):
        low, high = blocks.window_edges(sim)
        centre = (low + high) / 2
        offsets = [centre - zero for zero in zeros[CODES_VCTRL].values()]
        figures["lockdet_window_offset_mv"] = max(offsets, key=abs) * 1e3
        figures["lockdet_window_low_mv"] = (centre - low) * 1e3
        figures["lockdet_window_high_mv"] = (high - centre) * 1e3
    return figures


def codes_main():
    try:
        sim = blocks.simulator_from_environment()
        log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, gain code figures, "
            f"seed {os.environ.get('SIGNOFF_SEED', 'none')}, vdd {sim.vdd} V")
        figures = code_figures(sim)
        figures["cpu_s"] = sim.cpu_s
    except (blocks.SimulationError, detector.DetectorError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
