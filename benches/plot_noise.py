"""Phase noise by source from a model bench run"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.model import design, table  # noqa: E402
from pll.model.jitter import jitter as jitter_estimate, plot_phase_noise  # noqa: E402
from pll.model.params import ModelInputError, value  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.json written by the model bench, or its run folder")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        source = Path(args.params)
        if source.is_dir():
            source = source / "params.json"
        params = json.loads(source.read_text())
        if "noise" not in params:
            raise KeyError(f"{source} holds no noise measurement (run at a jitter corner)")
        band = int(value(params, "ring.band"))
        code = table.code_for(band, int(params["ratio"]))
        loop = design.band_loop(params, band, value(params, "ring.vctrl_lock_v"), code)
        estimate = jitter_estimate(loop, params)
        title = (f"Phase noise by source (model), {params['corner']}, {params['ratio'] * 50} MHz, "
                 f"code {code}: {estimate['jitter_ps']:.1f} ps rms, estimated")
        plot_phase_noise(loop, params, args.output, title=title)
    except (OSError, KeyError, ValueError, ModelInputError) as error:
        print(f"[noise plot] failed: {error}", file=sys.stderr)
        return 1
    print(f"[noise plot] {args.output}: jitter {estimate['jitter_ps']:.2f} ps, ring at 1 MHz "
          f"{estimate['ring_at_1mhz_dbc_hz']:.1f} dBc/Hz against "
          f"{estimate['ring_target_at_1mhz_dbc_hz']:.1f} dBc/Hz")
    for name, figure in estimate["by_source_ps"].items():
        print(f"[noise plot]   {name}: {figure:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
