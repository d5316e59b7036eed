"""Ring tuning curves from a ring bench log"""

import argparse
import re
import sys
from pathlib import Path

RUN_LINE = re.compile(r"^run\s+(\d+)\s+code\s+(\d+)\s+vctrl\s+(\S+)\s+f_mhz\s+(\S+)")


def read_runs(log):
    """(code, vctrl, MHz) of every run line that the ring bench echoed."""
    runs = []
    for line in Path(log).read_text().splitlines():
        match = RUN_LINE.match(line.strip())
        if match:
            runs.append((int(match.group(2)), float(match.group(3)), float(match.group(4))))
    if not runs:
        raise SystemExit(f"{log}: no 'run ... code ... vctrl ... f_mhz ...' lines")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="run.log of the ring bench, one per corner")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    styles = ["-", "--", ":"]
    for index, log in enumerate(args.logs):
        runs = read_runs(log)
        corner = Path(log).parent.name
        print(f"[plot] {corner}: {len(runs)} runs")
        for code in sorted({code for code, _, _ in runs}):
            # failed runs print 0 MHz
            points = sorted((v, f) for c, v, f in runs if c == code and f > 0)
            axes.plot([v for v, _ in points], [f for _, f in points],
                      styles[index % len(styles)], color=f"C{code}",
                      label=f"code {code}" if index == 0 else None)
        axes.plot([], [], styles[index % len(styles)], color="grey", label=corner)
    axes.axhspan(380, 630, color="grey", alpha=0.12)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring bands of the extracted ring at the three corners")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"[plot] wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
